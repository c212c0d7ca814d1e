PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ctdsm.toml

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
# xschem exits without a netlist when HOME has no .xschem, and parallel runs
# need the in-memory undo buffer
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	--tcl 'set top_is_subckt 1; set undo_type memory'

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all setup netlist tt mod-tt-1024 test signoff spectrum clean

all: netlist

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	@mkdir -p $(@D)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

build/netlist/%.spice: cells/%.sch | $(XSCHEM_HOME)/.xschem
	@mkdir -p $(@D)
	$(XSCHEM) -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

# modulator at the typical corner, 64 + 1024 clocks
tt: setup netlist
	$(SIGNOFF) sim $(CONFIG) mod_tt --corner tt

# the 1024-clock record, too long for CI; its result is recorded in the README
mod-tt-1024: setup netlist
	$(SIGNOFF) sim $(CONFIG) mod_tt_1024 --corner tt

# spectrum plot of the last mod_tt run at tt
spectrum:
	cp build/signoff/ctdsm.sim.mod_tt/spec/mod_tt/tt/mod_tt_spectrum.png doc/mod_tt_spectrum.png

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlist
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
