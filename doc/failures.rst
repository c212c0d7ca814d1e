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

Convergence reference stopped on the extracted core
  With the drawn first-integrator core simulated from its merged extraction,
  loop200 at tt under gear at reltol 1e-4, the reference of the earlier
  tolerance check, stopped at 199 ns with "timestep too small" at node vdd,
  so the check could not be repeated against it. reltol 2e-4 with the default
  vntol, abstol and chgtol ran loop200 to its end at tt and is now the
  reference (see Simulator tolerance).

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
