# ctdsm

ctdsm is the baseband converter of a wideband receiver on IHP SG13G2: a
second-order continuous-time delta-sigma modulator on 1.2 V sg13_lv devices. It
samples at 128 MHz and converts a 4 MHz band (OSR 16) through a 3-bit flash
quantizer. Both resistor DACs are driven by the same seven thermometer bits in
a fixed order, with no element matching, and the bits leave the block as
D[6:0]. Their unit errors are estimated offline from a band-edge two-tone
capture and corrected in logic (`dsm_cal`, `rtl/dsm_cal.sv`), so the loop
carries no extra delay for linearity. The datasheet, `doc/datasheet.rst`,
gives the ports, registers, operating conditions and every row at each
corner.

```
             Rin          int1                 R21        int2                    quant             retime
 VINP/VINN --/\/\--+--[ OTA1, C1 bank ]--+-----/\/\--+--[ OTA2, Rz + C2 bank ]--+--> 7 StrongARM --> 7 DFF on --> D[6:0]
                   |                     |           |                          |    on a ladder      CLK fall      |
                   +<-- DAC1, 7 units <--|-----------|--------------------------|-----------------------------------+
                   +<-- Rg, resonator <--|-----------|--------------------------+                                   |
                                                     +<-- DAC2, 7 units <-------------------------------------------+
```

## Results

The transistor, rtl and flow figures below come from `.ci/run` on a clean
clone of commit a5491a3 with an empty HOME (2026-12-22), which ended green:
the modulator's configuration signed off (SIGNOFF PASS, its three planted
faults caught) and the drawn core's SIGNOFF OPEN with only its pending row
open. The model rows come from `python3 -m model.bench --blocks` on commit
a1b463d over the twelve block runs of `signoff sim signoff/ctdsm.toml
model_blocks --corner C --samples 3` on commit 81e2a96 (2026-12-23), on
which the model of that commit reads the model figures of that CI run; they
run the estimator's command as the product is calibrated. The drawn first
integrator core (ota1, capbank1, dac1, with DAC1 redrawn) is simulated from
its C-only extraction in every row bench, with the parallel fingers that
Magic writes one by one merged into m copies of one finger (`make pex`,
`tools/merge_fingers.py`); every other cell is simulated from its schematic
with estimated wire loads. Each transistor bench finds its own trim code: 5
at tt, 0 at ss_cold and ss_hot, 14 at ff_cold. The model rows give the worst
of three mismatch samples at each corner, with the correction through the
logic's own fixed-point arithmetic (`model/correction.py`). The stretch rows
are printed and gate nothing, and those missed stand in `signoff/pending`.
Every figure is the same as in the development runs named in the datasheet.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | From |
|---|---|---|---|---|---|---|
| ota1_ugf (MHz) | >= 400 | 553 | 668 | 474 | 643 | extracted core |
| ota1_pm (deg) | >= 55 | 68.3 | 62.0 | 69.7 | 67.0 | extracted core |
| ota1_gain (dB, stretch) | >= 50 | 48.8 | 48.2 | 46.2 | 51.0 | extracted core |
| ota2_pm (deg) | >= 55 | 65.0 | 61.8 | 66.4 | 64.0 | schematic, extracted int1 as source |
| cmfb1_pm (deg) | >= 50 | 64.1 | 70.2 | 68.5 | 59.4 | extracted core |
| cmfb2_pm (deg) | >= 50 | 67.8 | 70.5 | 72.5 | 62.9 | schematic, extracted int1 as source |
| int1_swing (V) | <= 0.5 | 0.332 | 0.341 | 0.325 | 0.320 | extracted core in the modulator |
| int2_swing (V) | <= 0.5 | 0.301 | 0.325 | 0.316 | 0.294 | extracted core in the modulator |
| loop_function (dB) | >= 40 | 66.1 | 62.5 | 59.9 | 64.5 | extracted core in the modulator |
| power (mW) | <= 8 | 4.17 | | | | extracted core in the modulator |
| loop_tt (dB) | >= 56 | 61.8 | | | | extracted core in the modulator |
| sndr (dB) | >= 56 | 63.0 | 62.9 | 62.0 | 63.4 | model |
| sfdr_cal (dB) | >= 70 | 80.8 | 79.0 | 77.0 | 82.9 | model |
| sfdr_cal_stretch (dB, stretch) | >= 78 | 80.8 | 79.0 | 77.0 | 82.9 | model |
| sfdr_uncal (dB, reported) | | 70.0 | 71.2 | 70.2 | 70.7 | model |
| estimator | <= 0.1 | 0.063 | 0.064 | 0.095 | 0.045 | model |
| sfdr_planted_cal (dB, own row) | >= 70 | 77.3 | 76.7 | 76.5 | 79.8 | model |
| sfdr_uncal_tt (dB, own row) | >= 65 | 70.0 | | | | model |
| swing_agreement (%) | <= 10 | 5.67 | 4.43 | 6.61 | 9.02 | model and extracted core in the modulator |
| rtl_bench (failures) | 0 | 0 | | | | logic, 6391 vectors compared |
| rtl_reset (unknown outputs) | 0 | 0 | | | | logic |
| flow_violations | 0 | 0 | | | | logic through the stock flow |
| flow_setup (ns) | >= 0 | 0.115 | | | | logic through the stock flow |
| flow_hold (ns) | >= 0 | 0.105 | | | | logic through the stock flow |

`.ci/run` on a clean clone of commit 580a5a1 with an empty HOME (2026-12-23)
ended green in 77 minutes on 8 cores, over the 75 minutes aimed for (ctdsm
SIGNOFF PASS with 21 of 21 items and 3 of 3 faults, int1 SIGNOFF OPEN with
only its pending row); its model figures at every corner and sample and its
worst figure of every row are those of the table, and a model run took 198
to 306 s of CPU in it, over the 300 s aimed for in two of the twelve runs
(the loop model with the estimator 25 to 40 s). The CI run of a5491a3 took
76 minutes on the 8 cores of the development machine. It ran slower than the
runs before it on the same decks: the flow bench took 2124 s of CPU against
950 s in the CI run of commit 9ca3f56 (41 minutes in all, mod_tt 35
minutes), and mod_tt about an hour; the landing CI run of commit 315284d
took 89 minutes. A model run took 232 to 333 s of CPU in it, over the 300 s
aimed for at ff_cold (`doc/model.rst`), of which the loop model with the
estimator took 28 to 42 s and the block simulations the rest.

In `signoff/int1.toml` the drawn core passes DRC and LVS, its merged
extraction passes the pex check (it matches the schematic and keeps Magic's
capacitance), and its planted fault is caught. With DAC1 redrawn (wider
virtual-ground buses and grounded strips), ota1_ugf on the extracted core
reads 474 MHz at ss_hot to 668 MHz at ss_cold (553 MHz and 68.3 deg at tt,
`signoff run signoff/int1.toml -j 2` on commit 6ae4fba, 2026-12-21), about 2 %
under the 484 to 682 MHz of the first drawing. The row stays pending there
because the loop load (int2 and the bias cell) is not drawn.

The model (`doc/model.rst`) takes every parameter from block simulations of
the same corner and sample, chooses the trim code from a -20 dBFS capture at
TRIM 15 (6 at tt, 2 at ss_cold, 0 or 1 at ss_hot, 15 at ff_cold), estimates
both DACs from a 2^21-clock two-tone capture at 3.4 and 3.8 MHz and reads
the -6 dBFS tone at 1 MHz before and after correction over 2^18 clocks. The
two-tone capture goes through the capture format to the estimator's command
with its defaults, which knows only what a chip's calibration knows: the
capture. The command solves for the comparator offsets' share of the
quantization error beside the unit errors and reads the loop's RC from the
capture, mapped to int1's RC (1.010 to 1.080 in the model bench runs named
in Results, where RC1 at the trim codes is 1.013 to 1.074). With the
estimator's planted sets (every DAC1 unit at least 0.5 %, every DAC2 unit at
least 3 %) the SFDR reads 53 to 61 dB before calibration and 76.5 to 83.8 dB
after it. Both stretch rows are
missed at ss_hot (listed in `signoff/pending`). In the agreement bench the
model's int1 peak is the mean over 20 noise seeds, between which it spreads
by 11 to 18 % from lowest to highest, and it lies 4 to 9 % above the
transistors' single run, whose peak itself moves by about 6 % with the
decision sequence that the simulator's tolerance picks (`doc/convergence.rst`).

loop_function reads a 192-clock record by a sine fit, which spreads by more
than 15 dB between records of an ideal loop (41.6 to 58.3 dB over 24 start
phases), so its 59.9 to 66.1 dB say that the loop works and little more
(43.2 to 44.6 dB in the run of commit 3c578ee, whose decisions differ).
loop_tt is
read through a lowpass that reads 0.86 dB low on average with a spread of
1.86 dB on records of the loop model (`tests/test_shaped_sndr.py`). The
corner, crossing and mismatch runs are recorded in `doc/corners.rst`.

Only the sign-off can sign this design off. Its command, `signoff`, is a tool
this project needs (it is installed on the build machine, not in this
repository), and only a run whose last line reads SIGNOFF PASS is signed off.
Rows still open are listed in `signoff/pending`, which CI prints.

## Use

On a fresh machine with the tools below, these two commands do all the set-up
(Python packages, netlists) and run:

| Command | What it does |
|---|---|
| `make tt` | runs the modulator on transistors at the typical corner (mod_tt) and prints its SNDR |
| `make test` | draws the layout if needed and runs the tests of the measurement code, the loop model and the placement of the drawn DAC1 array |

| Target | What it does |
|---|---|
| `make layout` | draws the first integrator core (ota1, capbank1, dac1) into `build/layout/` |
| `make pex` | extracts the drawn core (`signoff extract`) and merges its parallel fingers into `build/pex/`, the netlists that `signoff/ctdsm.toml` simulates |
| `make signoff` | runs the whole sign-off of the modulator configuration, as CI does |
| `make crossed` | runs each block's shortest bench at the crossed corners (`doc/corners.rst`) |
| `make mismatch-cmp`, `mismatch-dac`, `mismatch-loop` | fixed-seed mismatch sweeps at tt (`doc/corners.rst`) |
| `make layout-png` | renders the drawn core to `doc/int1_layout.png` |
| `make recovery-sweep` | runs the model's block simulations at the four corners with three mismatch samples each, then the estimator's recovery over capture length, tones and DAC delay (`doc/model.rst`) |
| `make offset-sweep` | the estimator's command on the four corners' loops with comparator offsets: none, two measured draws and 20 random sets at tt and ss_hot (`python3 -m model.offsets`, `doc/model.rst`) |
| `make rc-read` | the estimator's RC reading on the design's loop at tt, the line behind `RC_READ_OFFSET` and `RC_READ_SLOPE` in `model/estimator.py` (`python3 -m model.rcread`) |
| `make wordlength-sweep` | the planted-set SFDR through the correction's fixed-point path for each word length and form of H2, on the block runs that `make recovery-sweep` leaves (`doc/model.rst`) |
| `make rtl-bench` | writes the model's vectors and runs the testbench of `dsm_cal` in Icarus (`RTL_RUN` sets its folder) |
| `make flow` | takes `dsm_cal` through the stock OpenROAD flow at 128 MHz into `build/flow/` and prints its violations and slacks |
| `make datasheet-plots` | runs the block simulations and ota1_loop at tt and draws the datasheet's curves into `doc/` (about 2 minutes of CPU) |

CI (`.ci/run`) runs `signoff run` on both configurations in `signoff/`. `make
mod-tt-1024` runs a 1024-clock record of the modulator at tt, which takes
about 90 minutes at the 5 s a clock of mod_tt (not run this time), and `make spectrum` copies the spectrum of the last mod_tt
run to `doc/mod_tt_spectrum.png`.

Tools: ngspice 45, xschem 3.4, Magic 8.3, KLayout (its Python module for
`make layout-png`), Icarus Verilog 13, Yosys 0.69 and OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, the IHP SG13G2 kit under
`$PDK_ROOT`, `signoff`, GNU make and Python 3.11 with the packages of
`requirements.txt`.

## Calibration

Both DACs are calibrated offline from captures of D[6:0], as `doc/model.rst`
describes: a -20 dBFS tone at TRIM 15 for the trim code, then two tones of
-10 dBFS each at 3.4 and 3.8 MHz for the unit errors. `python3 -m
model.estimator CAPTURE --out FOLDER` reads a two-tone capture and writes the
outer table (`outer.table`, d1_j) and the inner table (`inner.table`,
r_j = d2_j - d1_j) into FOLDER, one line a unit with the unit's number and its
error in units of one DAC unit, and `registers.txt`, the register address and
word of every entry for `dsm_cal` (12 fractional bits, the datasheet's
register table). An error that a register cannot hold (half a unit or more)
stops the command and no file is written. The command reads int1's RC
from the capture, takes both integrators at it and prints it (`rc`), and solves for the comparator
offsets' share of the quantization error beside the unit errors, so it
needs nothing of the chip but the capture. `--rc` fixes the RC of both
integrators over nominal instead, and `--delay` gives the DAC delay in
clocks where it differs from 0.54. An RC that reads outside 0.80 to 1.24
stops the command with an error. The bias step and its `--bias-captures`
option are withdrawn: with the only loop the command knows, the bias
captures did not take the bias off (`doc/failures.rst`).

A capture file is ASCII. Its first line is the header, and each following
line holds one code, the number of decisions D0 to D6 that are high (0 to 7):

```
ctdsm capture clock_hz=128000000.000000 tones_hz=3400000.000000,3800000.000000 length=2097152
4
3
...
```

A header of another form, a line that is not one code, a code outside the
eight levels, or a number of code lines other than the header's length (a
truncated capture) stops the command with an error that names the file and
the line, and no table is written.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| VINP, VINN | analog in | differential input, common mode 0.6 V; 0 dBFS is 0.8 V peak differential |
| VREFP, VREFN | analog in | 0.9 V and 0.3 V |
| VCM | analog in | 0.6 V |
| IBIAS | analog in | 20 uA into the pin |
| CLK | in | 128 MHz, 50 % +- 5 % duty |
| TRIM0 to TRIM3 | in | RC trim code, static; C = Cnom (0.82 + 0.03 TRIM), 6 is nominal |
| D0 to D6 | out | thermometer decisions, D0 the lowest threshold, valid from 1 ns after the falling clock edge to the next falling edge |

## Design

Leaf cells are xschem schematics in `cells/`, netlisted by `make netlist`
into `build/netlist/`. The levels above them are SPICE subcircuits in
`spice/`: `int1`, `int2`, `quant` and the top level `ctdsm`.

| Cell | Contents |
|---|---|
| ota1, ota2 | two-stage Miller fully differential OTA, NMOS input pair, resistive-sense CMFB; the CMFB output (CMO) and the CM control (CMC) are separate ports |
| capbank1, capbank2 | fixed MIM and four binary MIM units switched on the virtual-ground side |
| dac1 | seven differential rppd units, each side four series 10.5 kOhm segments with its own switch pair to VREFP and VREFN, and the input resistors Rin (four strings of three such segments, 7.9 kOhm) |
| dac2 | seven differential rppd units, each side four series segments with its own switch pair to VREFP and VREFN |
| cmp | StrongARM comparator with signal and reference pairs, kickback-cancelling dummies on a local clock, and a NOR SR latch |
| ladder | 16-segment rppd ladder with MIM decoupling on the seven used taps |
| retime | clock buffer, seven kit flip-flops on the falling clock edge for D0 to D6, and the DAC switch drivers behind a latch that opens on the same edge |
| bias | cascoded mirrors from IBIAS to both OTAs (20 uA) and their CMFB amplifiers (10 uA) |

The comparators decide on the rising clock edge and hold their decision in
their SR latches. On the falling edge the kit flip-flops take the decisions for
D0 to D6, and a pass-gate latch for each DAC rail, with the comparator's SR
latch as its master, releases them to the switch drivers. Both DACs therefore
switch half a clock after sampling, 0.51 to 0.54 ns after the falling edge at
ss_cold (retime_delay, run with `signoff sim` on 2026-12-20), where a
flip-flop in the DAC path took about 0.8 ns.

The correction logic `dsm_cal` (`rtl/dsm_cal.sv`) takes D0 to D6 on the
rising edge, in the middle of their valid window, and outputs
y = v + E1 + H2(Er) two edges later, with H2 = a0 z^-1 + (1 - z^-1)
(a1 z^-1 + a2 z^-2) fixed in the logic. Its ports, registers and output
format are in the datasheet, and the choice of H2 and of the word lengths
in `doc/model.rst`. `model/correction.py` is a bit-exact copy that the model
rows use. `flow/` holds the configuration and constraints of the stock
OpenROAD flow.

Every MOS device takes its junction areas from the kit's own model, which
computes them from w and ng when they are not given. Long nets outside the
drawn core carry estimated wire loads (the kit's cparasitic): the routing
between the three drawn cells, the comparator clock and taps, the references,
the bias lines and the DAC drive lines. Each DAC unit is netlisted as four series rppd segments, as
the layout will draw it, so that its body capacitance is spread along it. The
OTAs, the comparator and the bias cell are drawn with wires. The arrays (DACs,
trim banks, ladder and retiming) join their units by labels. Every leaf cell
has its symbol beside it, which also fixes the port order of its subcircuit.

## Layout

The first integrator core is drawn by one Magic script, `layout/int1.tcl`,
as three cells whose ports carry the schematic's names, so each loop-break
pair stays reachable in the extracted netlist. `signoff/int1.toml` (kind analog) requires zero DRC
errors in the kit's KLayout deck and an LVS match for each of them, and
holds the row ota1_ugf on the extracted core.

| Cell | Area (um2) | Drawing |
|---|---|---|
| ota1 | 7578 | input pair as 12 fingers in ABBA order with a dummy at each end; loads and output devices mirrored about the centre line in one n-well; tail and sinks as rows of 5 um fingers with substrate taps between them; CM pair and loads each ABBA with dummies; Miller and sense capacitors in the corners |
| capbank1 | 4750 | the five MIM capacitors on one shared TOP plate, the switches as stripes under them with a short metal3 line to the virtual ground, drivers beside them |
| dac1 | 9108 | one row of 98 vertical segments at 1.5 um pitch, two dummies at each end, DAC units and Rin strings in the order `P6 N5 P4 N3 P2 N1 P0 Rin | Rin N0 P1 N2 P3 N4 P5 N6` with a grounded strip beside every unit, units alternating in direction, switches under each unit's first segment, 2 um virtual-ground buses below tapped at the centre, Rin buses and a ground rail above |

In DAC1 the two sides of every unit sit at mirrored places about the array's
centre, so a linear gradient adds to one side what it takes from the other,
and the differential current of each unit is free of it to first order.
Magic extracts no coupling between rppd bodies, so the layout keeps it out of
the virtual grounds instead: every unit has a strip tied to VSS at both ends
on each side, and neighbouring units run in opposite directions, so that only
like ends face each other across a strip. `tests/test_dac1_layout.py` reads
`build/layout/dac1.mag` and checks both placement rules and the centre taps. The
routing between the three cells and on to int2 is not drawn, and
`spice/int1.sp` keeps an estimate of it (10 fF on each virtual ground and
each output, about 100 um of metal3); the wiring inside the cells is
extracted.

![first integrator core](doc/int1_layout.png)

Each integrator brings out both ends of two loop breaks: the OTA outputs (OAP,
OAN) apart from the network (OUTP, OUTN), and CMO apart from CMC. The top level
joins them. The loop benches break one pair and inject there.

## Benches

Benches are plain ngspice decks in `benches/`. Each feeds its signals and clock
through a source resistance with real edges, loads its block with the next
stage, and prints the figures of `signoff/ctdsm.limits.toml`. The measurement
code is in `measure/` and is tested in `tests/`.

| Bench | Figures | Method |
|---|---|---|
| ota1_loop | ugf_mhz, pm_deg, dc_gain_db | AC, OTA1 loop broken at its outputs, integrator network and int2 as load, voltage and current injection |
| ota2_loop | pm_deg | as ota1_loop, for OTA2 with the comparator bank as load |
| cmfb1, cmfb2 | pm_deg | AC, CM loop broken between CMO and CMC |
| loop200 | int1_peak_v, int2_peak_v, sndr_db, power_mw | whole modulator, 32 clocks of start-up from the operating point and 200 measured, -6 dBFS at 2 MHz from zero phase; SNDR from a sine fit over the last 192 clocks, residual Hann-windowed and summed to 4 MHz |
| mod_tt | sndr_db | whole modulator at tt, 64 + 512 clocks, -6 dBFS at 1 MHz from zero phase; the 512 decisions pass a 129-tap lowpass at 6 MHz, and the 384 samples with a full history are read with the tone on bin 3, DC and the tone's bin counted at their neighbours' level |
| ota1_noise | vn_band_nv, check_ratio | .noise of OTA1 driven from one input, with its method checked on an amplifier of known gain and noise |
| headroom | ota1_min_mv, ota2_min_mv | operating points of both OTAs as gain-1 stages, outputs at 0.6 V and 0.6 +- 0.25 V per side |
| bias_currents | every bias branch in uA | operating point of the bias cell into both OTAs |
| dac_step | each unit's delay and current step | transient, each DAC unit stepped in turn into held virtual grounds |
| dac_units | unit current steps and their spread | operating points, each unit toggled alone; used by the mismatch sweep |
| cmp_offset | each comparator's threshold error | transient, thresholds found by bisection, one comparator a clock, the bank driven through int2's impedance |
| int2_zout | impedance of int2's outputs | AC, differential test current into int2 without the bank; the source that cmp_offset and ladder_kick use |
| model_blocks | the loop model's parameters in blocks.json | command bench, `python3 -m model.blocks` runs the decks `benches/model_*.sp` once per corner and sample (`doc/model.rst`) |
| model | sndr_db, sfdr_uncal_db, sfdr_cal_db, unit_error_ratio, sfdr_planted_uncal_db, sfdr_planted_cal_db, estimator_rc, estimator_rc_planted | command bench, `python3 -m model.bench`: the block simulations, then the trim chooser, the estimator and the corrected output in the model (`doc/model.rst`) |
| rtl | failures, vectors, readbacks, unknown_outputs, reset_checks | command bench, `make rtl-bench`: `python3 -m model.vectors` writes three sections of codes, tables and the outputs of `model/correction.py` (tables estimated from a model capture of the nominal loop, its OTAs at tt, with a planted set, and a -6 dBFS tone, tables at the ends of their range with full-scale codes, empty tables with a ramp), and `rtl/dsm_cal_tb.sv` writes each section's tables and TRIM through the register port, reads them back and compares every output word after the first three of a section; the reset test holds every input but the clock and reset_n unknown during reset and counts unknown output bits in reset and for eight clocks after |
| flow | violations, setup_slack_ns, hold_slack_ns | command bench, `make flow`: the stock OpenROAD flow on ihp-sg13g2 at 128 MHz, slacks from the routed design at the slow and the fast corner, each alone, with a 5 % derate |
| agree | int1_swing_error_pct | command bench, `python3 -m model.agree`: `benches/loop200.sp` on transistors, the block simulations, and the model on loop200's stimulus and trim code over 20 noise seeds |

Every bench whose figure depends on RC finds its own trim code first, in its
own deck: `benches/trim.inc` runs six AC runs on a replica of Rin and one C1
bank and sets the code whose unity-gain frequency lies nearest 9.623 MHz
(`doc/corners.rst`). The code is printed as trim_code. The loop-gain benches hold the static DAC code
that the input balances. Those with the comparator bank also hold each SR
latch at the decision of that code through 500 Ohm, because a DC solution
cannot choose a latch's state, and add 1 TOhm from every node to ground so
that the DC search does not stall on the DAC segment nodes.

The transient benches of the loop run gear integration at reltol 3e-4,
vntol 1e-5 and abstol 1e-11 with KLU and a largest step of 0.5 ns. At reltol
1e-3 the loop follows another decision sequence, and under trapezoidal
integration a run stops when a comparator regenerates slowly (see
`doc/failures.rst`).

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, and the
row or check it names must fail there.

| Fault | Slip | Caught by |
|---|---|---|
| ota2_miller_resistor | OTA2's Miller resistor drawn 1.2 um long for 12 um | ota2_pm at every corner |
| dsm_cal_delay_line | H2's delay line in `dsm_cal` one register short, so its third tap reads the inner sum a clock early | rtl_bench: 4489 of 6391 outputs differ from the model's (`make rtl-bench` on a patched copy of commit 85a2453) |
| dac2_segment_length | the second segment of DAC2 unit 3's P side one tenth as long | sfdr_uncal_tt, the model's SFDR before calibration at tt: 55.3 to 56.1 dB against 65 dB, while calibration finds the unit and sfdr_cal still reads 80.8 to 84.1 dB |
| dac1_groups_exchanged (`signoff/int1.toml`) | the P sides of DAC1 units 4 and 2 drawn in each other's places, which DRC and LVS pass | the centroid test `tests/test_dac1_layout.py` (units 2 and 4 7.5 um off the centre) |

The DAC2 figures come from `signoff sim signoff/ctdsm.toml model --corner tt
--samples 3` on a copy of commit 366ea57 with the patch applied (2026-12-21),
and all three faults were caught in the CI run named under Results.

## Simulation cost

The transient benches run gear at reltol 3e-4 with vntol 1e-5 and abstol
1e-11, and the trim search of every bench runs on the Sparse solver, since on
KLU its operating point failed in ota1_loop at ss_hot (`doc/convergence.rst`). In the tolerance check of 2026-12-21 on the
extracted core (commit fd51b41, up to five runs sharing 8 cores with other
work), mod_tt took 5083 s of CPU at tt and 5453 s at ss_cold, 8.8 and 9.4 s a
clock over its 578 clocks. loop200 with the CI setting reached its limit of
45 minutes unfinished at tt (2193 s of CPU) and at ss_cold (2101 s), and the
reference at reltol 2e-4 ran its 232 clocks at tt in 2352 s, 10.1 s a clock.

CI can finish no sooner than mod_tt, which starts first and runs on one
core. In the clean-clone CI run of commit 366ea57 it took 85 minutes of
CPU, and the whole run took 94 minutes on 8 cores, the modulator's sign-off
on seven of them and the drawn core's on one; the landing run of commit
315284d took 89 minutes, the run of commit 8b6c0a9 56 minutes on a faster
machine (mod_tt 51 minutes), and the run of commit 9ca3f56 named under
Results 41 minutes on that machine (mod_tt 35 minutes). The model bench (12
runs of 140 to 193 s of CPU in the run of 9ca3f56), the agreement bench
(loop200 again at each corner, 1545 to 1614 s of CPU each in the run of
70ea1c7) and the flow bench (950 s on one core) run beside mod_tt on the
other cores. On the CI machine the whole run has taken 89 to 94 minutes,
over the 75 minutes aimed for, and on a machine of 2 cores it would not
finish in CI's 120 minutes. chgtol 1e-13 halves the transient's
time points but stopped mod_tt at ss_cold and moved loop200's decisions, so
it is not taken (`doc/convergence.rst`); vntol 1e-5 and abstol 1e-11 make the
same decisions as vntol 1e-6 and abstol 1e-12 at the same cost (33044
against 33048 time points in loop200 at tt). KLU in the trim search would save
101 s of CPU in each run on the modulator deck (201 s on Sparse, 100 s on
KLU), about 2 % of mod_tt, and 3 s in ota1_loop, but it is not used. None of
these brings CI under 75 minutes, which needs mod_tt to run with fewer clocks
or a cheaper comparator model than the transistors, and neither is taken.

![mod_tt spectrum](doc/mod_tt_spectrum.png)

The spectrum above is that mod_tt record at tt, with a Hann window for the
plot. Its SNDR is read through the lowpass as described under Benches.
