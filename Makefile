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

.PHONY: all setup netlist layout pex tt mod-tt-1024 test signoff spectrum clean \
	mismatch-cmp mismatch-dac mismatch-loop crossed layout-png recovery-sweep rtl-bench \
	wordlength-sweep datasheet-plots flow offset-sweep rc-read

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

# drawn core of the first integrator, one Magic script for its three cells
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_SCRIPTS := $(wildcard layout/*.tcl)

layout: build/layout/stamp

# magic reloads generated cells it finds on disk, so the folder starts empty
build/layout/stamp: $(LAYOUT_SCRIPTS)
	rm -rf $(@D)
	mkdir -p $(@D)
	for script in $(LAYOUT_SCRIPTS); do $(MAGIC) $$script < /dev/null > $(@D)/$$(basename $$script .tcl).log 2>&1 || exit 1; done
	for cell in ota1 capbank1 dac1; do test -s $(@D)/$$cell.mag || { echo "no layout of $$cell"; exit 1; }; done
	touch $@

# extraction of the drawn core for the modulator's benches: Magic's C-only
# extraction through signoff extract, each set of parallel fingers merged into
# m copies of one finger (tools/merge_fingers.py), so that OTA1 is 19
# instances, not 312
PEX_CELLS := ota1 capbank1 dac1

pex: build/pex/stamp

build/pex/stamp: build/layout/stamp tools/merge_fingers.py $(foreach c,$(PEX_CELLS),build/netlist/$(c).spice)
	rm -rf $(@D)
	mkdir -p $(@D)
	$(SIGNOFF) extract -D merged= signoff/int1.toml $(PEX_CELLS)
	for cell in $(PEX_CELLS); do python3 tools/merge_fingers.py build/extracted/$$cell.spice $(@D)/$$cell.spice || exit 1; done
	touch $@

# modulator at the typical corner, 64 + 1024 clocks
tt: setup netlist layout pex
	$(SIGNOFF) sim $(CONFIG) mod_tt --corner tt

# the 1024-clock record, too long for CI; its result is recorded in the README
mod-tt-1024: setup netlist layout pex
	$(SIGNOFF) sim $(CONFIG) mod_tt_1024 --corner tt

# spectrum plot of the last mod_tt run at tt
spectrum:
	cp build/signoff/ctdsm.sim.mod_tt/spec/mod_tt/tt/mod_tt_spectrum.png doc/mod_tt_spectrum.png

# picture of the drawn core for the README, from the GDS that signoff extract writes
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

layout-png: layout
	$(SIGNOFF) extract -D merged= signoff/int1.toml ota1 capbank1 dac1
	$(PYTHON_KLAYOUT) tools/layout_png.py build/extracted/ota1.gds build/extracted/capbank1.gds \
		build/extracted/dac1.gds --out doc/int1_layout.png --width 1400

# datasheet curves at tt in doc/, figures in build/datasheet/figures.txt. The
# model takes the kit's draws of mismatch sample 1, the first that signoff
# numbers (--samples takes two or more), so that it reads as the model bench
# does on that sample. OTA1's loop gain is from the extracted core.
DATASHEET := build/datasheet

datasheet-plots: setup netlist layout pex layout-png
	rm -rf $(DATASHEET)/blocks $(DATASHEET)/ota1_loop
	$(SIGNOFF) sim $(CONFIG) model_blocks --corner tt --samples 2 -j 2 --out $(DATASHEET)/blocks
	$(SIGNOFF) sim $(CONFIG) ota1_loop --corner tt -j 1 --out $(DATASHEET)/ota1_loop
	OPENBLAS_NUM_THREADS=1 OMP_NUM_THREADS=1 $(PYTHON) tools/datasheet_plots.py \
		--blocks $(DATASHEET)/blocks/spec/model_blocks/tt_sample_1/blocks.json \
		--loop $(DATASHEET)/ota1_loop/spec/ota1_loop/tt/ota1_loop.dat \
		--doc doc --figures $(DATASHEET)/figures.txt

# fixed-seed mismatch sweeps at tt, recorded in doc/corners.rst
JOBS ?= 4

mismatch-cmp: setup netlist layout pex
	$(SIGNOFF) sim sweeps/mismatch.toml cmp_offset --samples 30 -j $(JOBS) --out build/mismatch/cmp_offset

mismatch-dac: setup netlist layout pex
	$(SIGNOFF) sim sweeps/mismatch.toml dac_units --samples 30 -j $(JOBS) --out build/mismatch/dac_units

mismatch-loop: setup netlist layout pex
	$(SIGNOFF) sim sweeps/mismatch.toml loop200 --samples 10 -j $(JOBS) --out build/mismatch/loop200

# estimator recovery over capture length, tones and DAC delay, on the block
# runs of every corner and mismatch sample; recorded in doc/model.rst
CORNERS := tt ss_cold ss_hot ff_cold

recovery-sweep: setup netlist layout pex
	for corner in $(CORNERS); do \
		$(SIGNOFF) sim $(CONFIG) model_blocks --corner $$corner --samples 3 -j $(JOBS) --out build/blocks/$$corner || exit 1; \
	done
	$(PYTHON) -m model.sweep build/blocks/*/spec/model_blocks/*_sample_*/blocks.json -j $(JOBS) | tee build/recovery_sweep.txt

# the estimator's command on loops with comparator offsets, and its RC
# reading on the design's loop; recorded in doc/model.rst
offset-sweep: setup
	$(PYTHON) -m model.offsets -j $(JOBS) | tee build/offset_sweep.txt

rc-read: setup
	$(PYTHON) -m model.rcread -j $(JOBS) | tee build/rc_read.txt

# planted-set SFDR through the correction's fixed-point path, on the same
# block runs; recorded in doc/model.rst
wordlength-sweep: setup
	$(PYTHON) -m model.wordlength build/blocks/*/spec/model_blocks/*_sample_*/blocks.json -j $(JOBS) \
		| tee build/wordlength_sweep.txt

# each block's shortest bench at the crossed corners, recorded in doc/corners.rst
CROSSED_BENCHES := ota1_loop ota2_loop cmfb1 cmfb2 capbank_ac dac_units dac_step cmp_resolve \
	ladder_kick retime_delay

# headroom and bias_currents probe devices by their schematic names, so they
# run on the schematic
crossed: setup netlist layout pex
	-$(SIGNOFF) sim sweeps/crossed.toml $(CROSSED_BENCHES) -j $(JOBS) --out build/crossed
	-$(SIGNOFF) sim sweeps/crossed.toml headroom bias_currents --schematic -j $(JOBS) --out build/crossed_schematic

# correction logic: the model's vectors through dsm_cal in Icarus
RTL_RUN ?= build/rtl

rtl-bench: setup
	@mkdir -p $(RTL_RUN)
	$(PYTHON) -m model.vectors $(RTL_RUN)/vectors.txt
	iverilog -g2012 -o $(RTL_RUN)/dsm_cal_tb.vvp rtl/dsm_cal.sv rtl/dsm_cal_tb.sv
	vvp -n $(RTL_RUN)/dsm_cal_tb.vvp +vectors=$(RTL_RUN)/vectors.txt

# correction logic dsm_cal through the stock OpenROAD flow at 128 MHz
flow:
	flow/run.sh

# the placement test reads the drawn DAC1 array
test: setup layout
	$(PYTHON) -m pytest -q tests

signoff: setup netlist layout pex
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
