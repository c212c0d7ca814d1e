Design failures
===============

Each failure met while designing, with its cause and its fix.

OTA operating point latched at a rail
  The first OTA1 split its first-stage load into a fixed part and a part set
  by the CMFB. Because the kit's NMOS mirrors pass less current at low drain
  voltage, the starved tail drew less than the fixed loads supplied, and the
  operating point settled with OTA1's outputs at 0 V. That pulled int2's
  virtual ground down and turned off OTA2's pair as well. All load current now
  flows through the CMFB-controlled mirror, and the NMOS mirror units are 2 um
  long.

CMFB1 phase margin of 47 to 49 degrees
  The output common mode couples through C1 into the virtual grounds, and with
  the finite output conductance of the tail this closes a positive
  common-mode loop (a right-half-plane pole near 1 MHz with the CM loop
  broken). A longer tail, 150 fF across the sense resistors, a narrower CMFB
  pair and a larger Miller resistor restored the margin.

OTA2 phase margin of 47 degrees at 334 MHz
  Rz with the capacitance of int2's virtual ground puts a pole near 200 MHz
  inside OTA2's loop. A smaller input pair (30 um), a 1.6 kOhm Miller resistor
  whose left-half-plane zero adds phase, and 0.34 pF of Miller capacitance
  fixed it.

Margins lost with the real DAC and capacitor-bank cells
  The switches and segments of the real cells add capacitance at both virtual
  grounds. OTA1's unity-gain frequency fell from 604 to 550 MHz and OTA2's
  phase margin to 55.8 degrees. The OTA2 fix above and a 0.9 kOhm Miller
  resistor in OTA1 recovered them.

Bias currents 12 % high
  NMOS output conductance at 0.6 V against the diode's 0.33 V. The mirrors
  use 2 um devices and the output mirror is one unit short (8 against 9). The
  remaining error is +6 % at tt and +15 % at ff_cold.

Trim switch nearly off at ss_cold
  A 0.13 um NMOS in 4 um fingers at 0.6 V with a 1.08 V gate barely conducts
  in the kit's model, which put the switch zero of the largest unit at 0.8
  GHz. The switches are 0.35 um long with one or two wide fingers, which gives
  2.06 GHz at ss_cold.

Floating plates of unused trim units
  An unselected unit's plate had no DC path. A small pass gate ties it to TOP
  while the unit is off.

Flip-flop in the DAC path missed its delay budget
  The kit flip-flop takes 0.19 to 0.21 ns from clock to Q_N at ss_cold
  unloaded and 0.28 to 0.32 ns with 15 fF, so the DAC switch nodes moved 0.54
  to 0.69 ns after the falling edge, and with the resistor's own 0.19 ns the
  units missed the 0.6 ns budget by 0.15 to 0.25 ns. The DAC drivers are now
  fed by a pass-gate latch for each rail that opens on the falling edge, with
  the comparator's SR latch as its master stage. The kit flip-flops still
  sample the decisions on the same edge and drive D0 to D6. At ss_cold the
  switch nodes now move 0.30 to 0.35 ns after the edge and the unit currents
  reach half their step 0.51 to 0.54 ns after it (retime_delay, with
  estimated clock wiring).

Flip-flop output load
  15 fF on Q_N adds about 0.1 ns. Each flip-flop now drives a single buffer,
  and its clock is separate from the latch clock.

Skew between the two sides of a DAC unit
  The complement pre-driver hung on the true pre-driver's output, so one rail
  moved 15 ps earlier. It has its own input stage now, and the skew is within
  15 ps on both edges.

Slow comparator clock
  The CLKC edge took 131 ps with a 4/8 um final stage, which was enlarged to
  10/20 um.

Switch-node kick (not fixed)
  While both switches of a unit are off between states, gate coupling drives
  the switch node outside the references, to 1.12 V and 0.06 V at ss_cold.
  This slows the transition, and the measured DAC delays include it.

Comparator hysteresis above 1 mV
  A NAND SR latch driven straight from the StrongARM outputs loaded each
  output differently in each held state, so the comparator tended to repeat
  its last decision. Fixed inverters now buffer the StrongARM outputs into a
  NOR latch.

Kickback moved the outer thresholds by up to 50 mV
  In reset the tail floats up to nearly the highest gate voltage, and at
  evaluation the forming input channels draw a signal-dependent charge from
  int2's outputs (seven comparators on about 0.6 pF), far more than the
  MIM-held taps give up. A bleeder or a weaker tail did not help. An NMOS dummy
  on each input, with source and drain on a local clock that rises as the tail
  falls, now returns the same charge. The systematic threshold error is within
  +2.6 and -2.2 mV at tt (cmp_offset).

Dummy clock tied to the shared clock
  On the shared CLK, or on the tail's own fast edge, the dummies made the
  thresholds depend on int2's output resistance (-15 to +5 mV between 200 and
  500 ohm) and overloaded the clock buffer. Each comparator now has a local
  two-inverter clock buffer and a separate inverter for the dummy clock,
  timed to the tail.

Comparator offset above its budget
  Offset sigma was 8, then 7, then 6.8 mV against the 6 mV budget, because the
  latch contributes almost as much as the input pairs (about 5.4 and 4.8 mV at
  an earlier sizing). Larger input and latch devices (8u/0.7u, 3u/0.5u) pushed
  the 1 mV resolution at ss_cold to 1.07 to 1.12 ns. The input pairs went to
  16u/0.6u and the latch NMOS to 5u/0.4u, which keeps 970 ps at ss_cold, and
  the latch PMOS stayed (longer ones broke the 1 ns). Over 30 samples the
  bank's pooled sigma is 5.78 mV, but comparator 6 alone reads 7.82 mV
  (``doc/corners.rst``). A second draw of 30 gave 5.80 mV pooled and 6.63 mV
  for comparator 6; over both draws the outer comparators read 6.0 to
  7.2 mV and the middle ones 4.9 to 5.3 mV, because at the outer thresholds
  each input pair is unbalanced by 112 mV and the bank's gain ahead of the
  latch falls. Twice the latch area (NMOS 10u/0.4u, PMOS 5u/0.15u, in a
  scratch copy over the first draw's 30 seeds) gave 5.59 mV pooled and
  7.34 mV for comparator 6 at 988 ps of resolution at ss_cold, too little
  to keep. A tail 1.5 times as wide (9 um, same copy and seeds) resolved in
  946 ps at ss_cold but read 6.32 mV pooled and 8.58 mV for comparator 6,
  and it moved the thresholds by up to 16 mV at tt, since the dummy clock
  driver no longer matched the pairs' charge; not kept either.

Thresholds spread by the larger input pairs
  With the larger pairs and the old dummy clock driver, the bank's outer
  thresholds moved by 44 mV with no mismatch at all, because the kickback
  dummies no longer cancelled the pairs' charge. The dummy clock driver (M34)
  sets that error at about 2 mV per 0.1 um and was widened to 5.7 um, which
  left the 30-sample means within 1.7 mV of zero at tt. Without mismatch the
  other corners scale every threshold by 0.93 (ff_cold) to 1.06 (ss_hot),
  up to 16.7 mV at the outer ones (``doc/corners.rst``); the driver is not
  trimmed per corner.

OTA2 phase margin lost to the comparator load
  The larger comparators load each int2 output with 0.82 to 0.95 pF instead
  of 0.32 to 0.41 pF, and OTA2's loop fell to 51.8 to 55.4 degrees. Larger
  Miller resistors made it worse (44.8 degrees at ss_cold with 18 um). Miller
  capacitors of 0.47 pF (17.5 um) restored 61.8 to 66.4 degrees, with the
  loop's unity-gain frequency at 176 to 219 MHz, and the direct DAC2 step
  still settles within 0.25 mV by T/2 (ota2_settle at tt).

Ladder taps slow to settle
  At 108 uA (segments of about 347 ohm) the centre tap's time constant was 1.9
  ns and the taps did not settle before the next decision. Halving the segment
  resistance gives 0.94 ns and 2.5 ns to come back within 0.5 mV after reset.

Start-up swallowed the short record
  Both integrators sit at a rail in the operating point, because the loop has
  no static state with an odd DAC code. Recovery takes about ten clocks, so
  with 200 clocks from the operating point the last 192 still held it: loop200
  read 34 dB with peaks of 0.59 V and 0.55 V at tt, while the same run read 54
  dB over its last 160 clocks. The ideal loop started from its rails behaves
  the same (27 dB). loop200 now runs 32 clocks of recovery before the 200
  that are measured, and prints the start-up peak apart.

Transient cost of 10 s a clock
  A print step of 20 ps also set ngspice's largest time step, which forced
  450 points a clock. The transient benches now give a largest step of 0.5
  ns, reltol of 1e-3 and the KLU solver, about 87 points and 1.8 s a clock.
  A 24-clock run gave the same decisions at reltol 1e-3 and 1e-4.

Loop-gain benches on a metastable comparator latch
  The comparators' SR latches hold a state that no DC solution can choose.
  With the comparator bank as int2's load, the operating point of cmfb1
  found the latches' metastable point (0.56 V on every output) or, at
  ss_cold, fell back to ngspice's transient operating point. Holding each
  latch output at the decision of the static DAC code through 2 kOhm mended
  cmfb1, but then ota2_loop fell back at ss_cold, and 500 Ohm moved the
  fallback to cmfb1. The gmin search also passed through "singular matrix"
  on the DAC segment nodes, which reach the circuit only through the kit's
  rppd model. The loop-gain benches with the comparator bank now hold the
  latches through 500 Ohm and add 1 TOhm from every node to ground
  (rshunt), and their operating points converge by gmin stepping at every
  corner with the same phase margins.

Short records read high
  mod_tt read 512 clocks through a Hann window with the tone's bin and two
  on each side left out as signal. On the loop model that leaves out about
  40 % of the in-band noise, because the resonator keeps the noise near DC
  only about 6 dB under the band edge, so records read 1.6 dB high on
  average and up to 10.8 dB high. mod_tt now reads its 512 clocks through a
  lowpass, which reads 0.86 dB low on average (finding 12 of the design
  review).

SNDR that depends on the simulator's tolerance
  At reltol 1e-3 the transistor loop follows another decision sequence than
  at tighter tolerances, with more noise near the band edge. loop200 at tt
  gave the same decisions at reltol 3e-4 and 1e-4 (58.2 dB, int1 0.327 V,
  int2 0.316 V in both), but 61.2 dB and 0.317 V and 0.291 V at 1e-3. The
  transient benches of the loop run gear at reltol 3e-4.

Transient stop under trapezoidal integration
  mod_tt at tt under trap (reltol 1e-3, KLU) stopped at 2.473 us with
  "Timestep too small ... node vdd" after "singular matrix: check node
  xdut.xi2.zp". At that instant comparator 4 was regenerating from a 1.7 mV
  overdrive, and the undamped trap drove the step to about 1e-21 s, where
  ZP, which reaches the rest of the circuit only through the C2 capacitors
  and Rz, became numerically singular. The same run went through with a
  1 GOhm shunt on every node or with trap damped by xmu = 0.4, so the fault
  lies in the integration method, not the circuit. The transient benches
  use gear.

Trim search read the bank's strays as integrating capacitance
  The first trim replica drove Rin into the C1 bank with the bank's virtual-
  ground side free, and took the -3 dB frequency. The 0.49 pF of switch
  junctions on that side then added to C1, so tt chose code 2 for code 6.
  Rin and the bank now each sit between the drive and a node held at VCM, as
  the bank does in the loop, and the frequency is f I_R / Im(I_C), which
  gives code 6 at tt.

Trim search voided by the deck's saved vectors
  loop200 and mod_tt save only the nodes they read, so the replica's currents
  did not exist in the search's AC runs and every run of loop200 failed. The
  replica's two currents are added to those decks' save lists.

Margins of 17 to 31 mV at the slow corners
  The CMFB tails of both OTAs (2 um devices) and OTA2's tail kept 17 to 31 mV
  of Vds - Vdsat at ss_cold and ss_hot. Both CMFB tails and their bias diodes
  are now 0.5 um long (53 to 55 mV). OTA2's bias diode, tail and sinks went to
  1 um, and its output devices to 320 um, which also lifted its phase margin
  at ff_cold. A wider OTA2 input pair was tried first and cost 13 degrees of
  phase margin at tt.

OTA1 output devices at full swing (open)
  With OTA1's shorter CMFB tail the output common mode sits 8 mV higher at
  ss_hot, and the output PMOS keeps 35 mV with the outputs at 0.6 +- 0.25 V.
  280 um and 320 um output devices gave 45 and 48 mV and cost 8 to 12 % of
  the loop's unity-gain frequency, so the drawn 200 um stay. At the largest
  swing that loop200 records (0.33 V differential) the margin is over 100 mV.
  A third try cut OTA1's bias lines by 15 % (IB1 17 uA, IBC1 8.5 uA, in a
  scratch copy; signoff sim headroom, ota1_loop and cmfb1 at ss_hot and
  ss_cold): the output PMOS kept 42 mV at ss_hot and ota1_ugf fell to
  411 MHz there on the extracted core, too near its 400 MHz row. At ss_hot
  the supply is 1.08 V, so with the output at 0.85 V the device has 0.23 V
  of Vsd, and its Vdsat of about 0.19 V barely moves with width or current;
  50 mV needs a lower output common mode for OTA1, which the design does not
  have (its CMFB takes the one VCM).

Layout scripts merged into one
  The OTA1 part of the script defined its own snap procedure, which hid
  Magic's command of that name, and the capacitor bank's ``snap internal``
  then failed once the parts ran in one session. The procedure is renamed.
  Generated device cells also keep their names between runs, so Magic reloaded
  stale ones from an old build folder; the layout target empties the folder
  first.

Merged extraction first lost drain capacitance
  Merging the extracted fingers of a device into one device of ng fingers,
  with the fingers' summed ad, as, pd and ps, gave OTA1's loop 648 MHz at tt
  against 563 MHz for the fingers as drawn: with ad/as given, the kit's model
  takes about 17 % less capacitance from a 20-finger PMOS than from 20
  separate ones. ``tools/merge_fingers.py`` now writes m copies of one
  finger with the mean areas, which gives the same 563.17 MHz and 68.24 deg
  as the unmerged netlist.

DAC1 unit errors from the virtual-ground buses
  The first DAC1 drawing brought each virtual ground out on a 0.3 um metal2
  bus tapped at its left end. At the kit's 88 mOhm/sq that is 0.29 Ohm/um, and
  the farthest stub sat 103.5 um from the tap, so its unit had 30 Ohm in
  series with its 42.3 kOhm (0.072 %). Mirroring cancels the part of this that
  grows linearly along the row, but not the drop that the units' currents
  share on the bus. A DC solve of a resistor model of the two buses (units as
  42.3 kOhm, Rin strings as 31.5 kOhm, the tap held at 0.6 V, run by hand on
  2026-12-21) gave unit errors of -0.058 to +0.054 % over all thermometer
  codes, against a random draw of 0.093 % for one unit. The C-only extraction
  carries no wire resistance, so dac_units cannot show it. Both buses are now
  2 um wide (0.044 Ohm/um) and tapped at the array centre. The farthest stub
  is 65.25 um from the tap, which is 2.9 Ohm or at most 0.007 % of a unit, and
  the same model gives -0.005 to +0.004 %.

Coupling between DAC1 resistor bodies
  Magic extracts an rppd body as part of its device, not as a net, so the
  netlist holds no coupling between neighbouring segments. The kit's Magic
  rules give poly sidewall coupling as 11.722 aF/um divided by the gap less
  0.023 um, which is 24.6 aF/um at the 0.5 um gap and 1.0 fF along a 40.6 um
  segment. In the first drawing the switch-end segment of each unit faced the
  virtual-ground end of a unit of the other side. With y running along that
  pair from 0 at the bottom, where the switch and the virtual-ground stub
  join, to 1 at the top, the aggressor moves by (1 - y/4) of the 0.6 V switch
  step and the victim passes the same fraction of the coupled charge to its
  virtual ground, so the weight is the integral of (1 - y/4)^2, or 0.77. Each
  transition therefore put 1.0 fF x 0.6 V x 0.77 = 0.46 fC into the wrong
  virtual ground, 0.42 % of the 110 fC that a side's 14.1 uA step carries in a
  clock (about 33 ps of timing), in units 0 to 5 but not in unit 6 at the end
  of the row.

  Every unit now has a strip (a segment tied to VSS at both ends) on each
  side, so no unit segment faces a segment of another group, and neighbouring
  units run in opposite directions, so that across a strip switch ends face
  switch ends and ground ends face ground ends. The coupling that remains
  crosses a strip, and Magic's rules (nearest edge only) give none. Without
  the strip their formula gives 5.9 aF/um at the 2.0 um gap, or 0.24 fF.
  Between like ends the weight is the integral of (y/4)(1 - y/4), or 0.10, so
  even unscreened the two crossings of a side would put at most 2 x 0.24 fF x
  0.6 V x 0.10 = 0.030 fC into the other virtual ground (0.027 %, 2.1 ps), and
  the grounded strip takes most of that. The strips cost 14 columns and widen
  the cell from 7359 to 9108 um2.

DAC1 unit 6 switched early
  In the first drawing the virtual-ground buses ended at the outermost
  stubs, so the drains of unit 6's switches, at both ends of the row, crossed
  neither bus while every other unit's crossed both. With less capacitance on
  its switch nodes, unit 6 reached half its step 0.8 ps before the others
  (dac_step at tt, mean of the forward and the reversed stepping order). The
  buses now run past the outer switches, and the same measure reads 183.21
  to 183.22 ps for every unit.

Trim chooser blind to RC
  The first trim chooser matched the capture against its own loop run with
  3e-4 units/rtHz of dither, which is several hundred times the loop's real
  input noise. The dither set the whole out-of-band spectrum, so every
  capture matched the largest RC of the grid and every chip was given code 0.
  The reference loop now carries 1e-6 units/rtHz and the design's OTAs at tt
  (gain and closed-loop pole from model_blocks), since an ideal OTA left the
  chooser one to three codes off.

Trim chooser two codes slow at ss_hot
  Fitted by its best cell alone, the chooser gave ss_hot codes 1 and 2 where
  code 0 brings RC nearest nominal (RC 1.056 and 1.094 against 1.013). The
  misfit has a shallow valley along which threshold gain, DAC delay and RC
  trade against each other (at ss_hot 0.0089 at gain 1.05 and delay 0.49,
  0.0127 at 1.0 and 0.54, 0.0148 at 0.9 and 0.59, with RC 1.44, 1.50 and
  1.56), and a bit of noise picks the wrong end of it. RC is now the mean
  over the cells, weighted by the misfit and by priors on gain (0.97 +- 0.08)
  and delay (0.56 +- 0.04). ss_hot then reads code 0 in four captures of six
  and code 1 in the other two, tt code 6 in five of six and 7 in one. In
  ``tests/test_trim.py`` the case of RC 0.80 with a threshold gain of 1.06
  still chooses two codes high and stays in as a listed miss.

Estimator error that does not fall with capture length
  On captures with no unit error at all, the estimator returns DAC2 errors of
  0.1 to 0.4 % of a unit and DAC1 errors of 0.01 to 0.05 % at tt, and they do
  not fall from 2^20 to 2^22 clocks. Without the model's noise and jitter the
  loop locks onto the tones' common period (320 clocks for 3.2 and 3.6 MHz)
  and the same floor reaches 1.5 to 15 % of a unit. The quantization error
  is correlated with the unit bits, so least squares is biased, and only the
  loop's own noise breaks the correlation up. At ss_hot DAC1 reads a pattern
  that repeats over seeds and samples (units 1 to 3 about -0.05 %, unit 6
  +0.06 to +0.12 %), which the OTAs' cubic error does not explain (setting it
  to zero leaves unit 6 at +0.07 %). Three ways were tried against it on the
  model at tt and ss_hot: weighting the solve by the shaped quantization
  error plus the loop's input noise instead of 1/abs(NTF) (no better, DAC2
  floor 0.14 to 0.30 % at 2^21), averaging four or eight captures with new
  tone phases at the same total length (0.06 to 0.30 %), and tones off the
  clock's grid (3.21731 and 3.58913 MHz, no better). The recovery sweep
  (``doc/model.rst``) gives the row's statistic at each length and tone pair.

  Six captures with new seeds of the same planted loop (ss_hot, sample 1)
  showed the error to be a bias: DAC1 read -2.6, -3.7, -4.8, -2.0, +3.4,
  +4.9 and +4.8 times 1e-4 off on average with a spread of 0.4 to 1.8e-4. On
  a plain loop, comparator thresholds with the offsets that the block runs
  read at ss_hot, and the integrators' cubic error, each put a bias of up to
  5e-4 on the units. Three more tries: subtracting the estimate from
  captures of the loop without unit errors (0.155, 0.122 and 0.112 at ss_hot
  became 0.121, 0.047 and 0.166, since the bias depends on the errors
  themselves); carrying the threshold gain in the transfer functions (no
  change); fitting each unit's delay as well (the delay regressors are nearly
  collinear with the unit errors and the solve broke down). The fix: the
  loop model is run on the same tones with the first estimate as its unit
  errors, eight times with other tone phases and noise, and the mean amount
  by which the estimator misreads those known errors is taken off the first
  estimate. On the block runs of commit 195e3d8 the worst ratio over the
  twelve samples fell from 0.191 to 0.097 (``python3 -m model.bench
  --blocks`` on each, commit 1db8d4e with eight captures). A capture of 2^22
  clocks with four bias captures, at the same CPU, read 0.102 on ss_hot
  sample 3 and was not taken; the recovery sweep then chose the tones. That
  step needed the sample's own loop and is withdrawn (next entry).

Estimator row met only with the sample's own loop
  The model bench gave the estimator each sample's own loop (comparator
  thresholds, OTA gains, RC and delays) for its ETFs and its bias captures,
  none of which a chip's calibration knows. With the bench made to write
  the capture in the capture format and read it with the command's defaults
  (commit f5fba71, ``python3 -m model.bench --blocks`` over the twelve block
  runs of ``signoff sim signoff/ctdsm.toml model_blocks`` on commit 00e4070),
  the row read 0.112 to 0.174 at ss_cold and 0.128 and 0.156 at ss_hot
  (0.053 to 0.088 at tt and ff_cold). The command's bias captures ran its
  noiseless nominal loop, which locks onto the tones, and made the estimate
  worse. Two causes, found with hand-written scripts on the same block runs
  and on the loops of ``model/offsets.py`` that are not committed:

  - Comparator offsets move the mean of the quantization error at each code,
    which is a sum of the unit bits behind the NTF. The solve now carries
    those six zero-sum terms; on the offset cases the worst ratio fell from
    0.12 to 0.32 to under 0.1 in all but ss_hot draw A set 3 (0.215).
  - At ss_cold the trim chooser leaves RC at 1.074 (code 2; the thresholds
    are 0.88 of nominal, below the chooser's gain grid), and DAC2's estimate
    scales with ETF2. The command now reads RC from the capture. The
    misfit's least point reads low and compressed, so it is mapped through
    the line that ``model.rcread`` measures on the design's loop at tt.

  With both, the row reads 0.070, 0.058, 0.090 and 0.059 at tt, ss_cold,
  ss_hot and ff_cold (commit d680edf, same runs). Tries that were not kept:
  the fitted RC offset by a constant instead of the measured line (the same
  figures within 0.007); the residual's own smoothed spectrum as the weight
  (DAC2's spread fell from 0.047 to 0.032 of its size at tt, but the worst
  case rose to 0.093 at ss_hot and 0.086 at ff_cold); a common quantizer-gain
  term beside the six (worse in most cases, up to 0.26); bias captures of
  the design's loop at tt with its noise and cubic error (no better, 0.127 at
  ff_cold); dropping the bins under 0.2, 0.5 or 1 MHz against OTA1's gain (no
  change).

  What stays: the offset sweep's draw A set 3 at ss_hot reads 0.217 and 3 of
  20 random sets there 0.118 to 0.172, a bias on DAC1's top unit, which is on
  for 0.4 % of the clocks: it reads 0.16 of its size high over eight capture
  seeds, 0.075 with int1's cubic error set to zero in the loop, 0.11 with the
  true cubic error reconstructed from the codes and taken off the output, and
  0.087 with the true OTA gains as well. Three tries at it: the cubic error
  as one more unknown, from int1's output rebuilt from the codes (the fit
  read 3 to 11e-6 of cubic on loops with none, against 7e-6 at ss_hot, and
  moved the case to 0.144); the design's cubic error at tt (or 1.6 times it)
  taken off before the solve (0.201 and 0.189); OTA1's gain set to 150 in the
  command's loop (0.204). At tt without offsets set 1 read 0.103 on the
  sweep's capture, first taken for noise of DAC2's estimate (next entry).
  The ss_hot cases stay listed in ``signoff/pending``. So does one test
  case: the capture round trip's recovery check, on a loop whose OTAs have
  more gain than the design's and tones at 3.2 and 3.6 MHz, read DAC1 unit 6
  0.105 of its size off (under 0.1 before the six more unknowns; 0.101 after
  the next entry's fix).

RC reading mapped to the banks' mean, where the solve needs int1's RC
  With the RC read from the capture, the offset sweep's case tt without
  offsets, planted set 1 (capture seed 401) read DAC2's worst unit 0.103 of
  its size, where the command of commit 00e4070 read 0.055. Cause, found
  with hand-written scripts on the model's tt loop of ``model/offsets.py``
  (trim code 5, banks at RC 0.9881 and 0.9700) that are not committed: the
  line of ``model.rcread`` had been measured on loops with both banks at one
  RC, so the command read near the banks' mean (0.978, and 0.976 to 0.982
  over capture seeds 401 to 412), but DAC2's error reaches the output
  through ETF2, which in the band goes as s RC1. Over twelve captures
  (seeds 401 to 412, planted sets 1 to 3 in turn) the mean rms error of
  DAC2's estimate was least with the solve at RC 0.99 (at 0.98 on the same
  loop with both banks at 0.979); on seed 401 with set 1 DAC2 read 0.102 at
  RC 0.978 and 0.059 at 1.00, and over seeds 401 to 412 with set 1 the worst
  unit read 0.021 to 0.103.

  Fix (commit a1b463d): ``model.rcread`` scales both banks together from their
  RCs at tt's trim code and fits the reading against RC1 (reading = 0.0826 +
  0.8889 RC1). The case reads 0.084, and 0.019 to 0.084 over seeds 401 to 412
  (RC read 0.986 to 0.991); ``make offset-sweep`` meets 0.1 in 72 of 76 cases,
  every case that met it before still meeting it, and ss_hot draw A set 3
  reads 0.205 (was 0.217). On the twelve block runs (``python3 -m model.bench
  --blocks``) the estimator row moved from 0.070, 0.058, 0.090 and 0.059 to
  0.063, 0.064, 0.095 and 0.045 at tt, ss_cold, ss_hot and ff_cold; the
  reading lies 0.002 to 0.006 above RC1 at tt and ss_cold (RC1 1.017 and
  1.074), within 0.003 of it at ss_hot and 0.009 to 0.013 above it at ff_cold.
  The planted-set SFDR at ss_cold sample 2 fell from 77.5 to 76.7 dB, a
  stretch row missed before and after. Tried and not kept: the solve's loop
  with bank 2 at tt's ratio under bank 1 as well (line 0.0835 + 0.8972 RC1),
  within 0.006 of the kept fix on the ss_cold and ss_hot samples, and 76.8 dB
  at ss_cold sample 2.

Block simulations of the OTAs off the loop's operating point at ss_cold
  model_ota holds each OTA's operating point with 1 MH from each output to the
  opposite input. At ss_cold and ff_cold ngspice's DC search with KLU failed
  in Newton, gmin stepping and source stepping, and fell back on the
  transient op, which stops long before the 1 MH inductors settle. The
  outputs were left near the rails (OTA1 at 0.19 and 1.05 V with its inputs
  at 0.62 V), so the AC sweep read OTA1 as a flat gain of 5.9 at ss_cold and
  OTA2 as a gain of 2.5 at ff_cold, with no error in the log. Start values
  (.nodeset at 0.6 V on every OTA pin and near the loop's values inside the
  OTAs) did not cure it. Without KLU the search fails in Newton and gmin
  stepping too but completes in source stepping, which ends at a true DC
  solution, except on mismatch sample 1 at ss_cold, where source stepping
  and then the transient op failed. The deck now runs without KLU and with
  .nodeset at 0.6 V on every OTA pin, which completes in source stepping on
  that sample as well, and it prints each OTA's output common mode,
  output difference and the voltage across the inductors at the operating
  point. The driver rejects a run whose operating point or figures lie
  outside the ranges that a loop at its operating point can give (Modulator
  model and calibration, section Block simulations).

  With the redrawn DAC1 the kit drew other values, and the same deck failed
  again on sample 1 at ss_cold (transient op, OTA1's outputs 0.85 V apart)
  and on sample 2 at ss_hot (no operating point), so the model rows had no
  figure at ss_cold in the CI run of commit 366ea57. The cause was the hold:
  the inductors tie each OTA's input common mode to its output common mode,
  a DC loop through the input pair and the CMFB that the circuit does not
  have. Two holds were tried on the failing samples. An integrating hold of
  the output difference alone (1 mS into a node of 1 kF, fed back as 1 mS)
  converged on three of the samples but ran away on tt sample 3, its node
  driving OTA1's inputs 9.7 V apart in the transient op; the .nodeset at 0.6 V
  sent two ss_cold samples to the transient op, and KLU failed where Sparse
  passed. A flat hold of the output difference alone, 0.1 mS from each OTA's
  output difference into its inputs, on Sparse and without a .nodeset,
  converged on all twelve samples over the four corners (output difference
  within 1.6 mV, input offsets -0.4 to +1.2 mV) and takes 2 to 6 s of the
  development machine's faster ngspice build against 15 s for the
  inductors (``signoff sim signoff/ctdsm.toml model_blocks`` on commit
  195e3d8 and on the decks before it). KLU was not tried again with it. It is the deck's
  hold now; the figures are read as output over input at the OTA's pins, which
  the hold does not change.

Calibrated SFDR at ss_hot under its stretch row
  At ss_hot sample 1 the calibrated SFDR reads 77.2 dB, under the stretch
  row's 78 dB, and calibration moves it by only 0.4 dB. The figures below
  are the model bench's calibration and tone run of commit 56cf939 on the
  block run of that sample (commit 195e3d8), repeated by hand with one part
  of the loop changed at a time. The largest spurs are
  the 1 MHz tone's 4th and 2nd harmonics (4 and 2 MHz). With every unit error
  set to zero the model still reads 75.8 dB, without the integrators' cubic
  error 76.6 dB, and with the comparator thresholds at their ideal taps
  80.7 dB: the spurs come from the thresholds' offsets, which the loop shapes
  least at the band edge, and no DAC table can take them out. They stand with
  the comparator offsets (pending list, cmp-offset).

chgtol 1e-13 stopped mod_tt at ss_cold
  With chgtol 1e-13 added to CI's transient options (``signoff sim`` on a
  copy of commit 315284d whose option line alone was changed), mod_tt at
  ss_cold stopped at 348 ns with "timestep too small" at node vdd, and loop200 at tt
  followed another decision sequence from clock 9. chgtol stays at its
  default (Simulator tolerance).

Comparator search window at ss_cold
  The comparator search bisected 48 mV about 0.95 of each tap, and at
  ss_cold with mismatch comparator 0 lay beyond it (two of three samples,
  int2's common mode at 0.622 and 0.626 V, where the thresholds shrink by a
  further 8 %). The window is now 96 mV wide with seven halvings, the same
  bin of 0.75 mV, and centred with the common mode's shift of -0.38 % a mV;
  over the twelve samples of the four corners the farthest threshold lies
  25 mV from its centre (comparator 6 at ss_hot, where the corner scales the
  thresholds up), inside the 48 mV that the search covers.

Convergence reference stopped on the extracted core
  With the drawn first-integrator core simulated from its merged extraction,
  loop200 at tt under gear at reltol 1e-4, the reference of the earlier
  tolerance check, stopped at 199 ns with "timestep too small" at node vdd,
  so the check could not be repeated against it. reltol 2e-4 with the default
  vntol, abstol and chgtol ran loop200 to its end at tt and is now the
  reference (see Simulator tolerance). On commit 315284d reltol 1.5e-4, tried
  as a tighter reference still, stopped loop200 at tt at 797 ns in the same
  way.

Reference runs of mod_tt stopped by the bench limit
  mod_tt at reltol 2e-4 on the extracted core, at tt and at ss_cold, reached
  the bench's limit of 120 minutes of wall time after about 100 minutes of
  CPU on a machine loaded to 9 to 13 runs on 8 cores, and no figure was
  written. A reference run of mod_tt needs its own configuration with
  minutes = 240, or an idle machine.

loop200 stopped by the bench limit
  loop200 with the CI setting reached the bench's limit of 45 minutes of wall
  time after 2193 s of CPU at tt and 2101 s at ss_cold, with the machine
  loaded to about 12 runs on 8 cores, and no figure was written. The same limit would void
  a CI run on a busy machine, so loop200's limit is now 90 minutes.

Trim search on KLU at ss_hot
  With ``option klu`` set after every reset of the trim search, the
  operating point of ota1_loop at ss_hot failed in the clean-clone CI run of
  commit 366ea57: the DC search fell back on the transient op, which stopped
  with 'timestep too small', the six AC runs were aborted and the row
  ota1_ugf had no figure. The same search had given byte-identical codes on
  KLU at tt and ss_cold. The search runs on the Sparse solver again, as in
  every earlier CI run.

Model tones at the design's input scale
  The model bench and the agreement bench set every tone in nominal units
  (7 units at 0 dBFS), while Rin's measured current against the DAC1 unit
  gives 8.99 units a volt at tt, not 8.75, so the model's -6 dBFS tone was
  2.7 % smaller than the 0.4 V that loop200 applies, and only the noise took
  the measured scale. The loop now carries the measured scale and applies it
  to every tone.

loop200 of the agreement bench stopped at ff_cold
  In a run of the agreement bench by hand (commit 3702502), its transistor
  loop200 at ff_cold stopped at 184 ns with 'timestep too small' on node
  trim0, although the loop200 row bench runs there. That deck still had the
  earlier transient options (vntol and abstol at their defaults). With
  vntol 1e-5 and abstol 1e-11 the same bench ran its 232 clocks at ff_cold in
  the CI run of commit 366ea57 (agreement 6.47 %). The cause of the first stop
  was not found.

Stress vectors held a word that the tables cannot
  The first testbench run failed on 2049 outputs of its full-scale section
  (output 83887 against the model's 38299). The vector writer had set the
  inner table to minus the outer one, which puts +2048 into a 12-bit word.
  The logic stored it as -2048, while the model's copy used +2048. The
  writer now sets the inner table to -1 minus the outer one, and
  ``model.correction.output_words`` refuses any word outside the table's
  width. In the same run the logic's rounding constant was an unsized cast,
  which made H2's sum unsigned and its shift logical. Because only the low
  18 bits of the shifted sum are kept, that gave the same words (checked
  afterwards by running the bench with the old line), and the constant is now
  a signed localparam.

Sweep variant without a0 read low
  The first word-length sweep took H2 without a0 by dropping a0 from the
  three-term fit instead of refitting a1 and a2, and read six of twelve
  samples under 78 dB (75.2 dB worst). That variant measured a mistuned H2,
  not the two-term form. Refitted (``fit_h2(..., terms=2)``), the two-term H2
  reads the same 76.5 dB worst with three samples under 78 dB, within 0.6 dB
  of the three-term H2 on every sample, although it fits the nominal ETF2 to
  24 % in band against 0.09 %. The sweep and its record now use the refit.

dsm_cal missed setup by 1.4 ns at the slow corner
  The first dsm_cal formed H2 in one clock: the differences of the delay
  line, three constant products, their sum and the rounding add, several
  carry chains in series. Through the stock flow (``make flow`` on commit
  9d52c02) the slow corner missed setup by 1.402 ns on inner_3 to shaped,
  and it was already 1.31 ns short before placement. Yosys's Booth option,
  the flow's operator swapping, a lower ABC target, synthesis on the slow
  Liberty and one merged sum of coefficients gained at most 0.3 ns. H2 is now
  summed as c1 Er[n-1] + c2 Er[n-2] + c3 Er[n-3], and the last two products
  are registered a clock early from the delay line, which gives the same
  words with the same latency.
