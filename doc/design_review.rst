Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only
the specification and the plan and worked concrete cases through it (findings 1
to 10). The first transistor landing was then read and simulated at the four
corners (findings 11 to 19), and a second reading of the plan and the
specification added findings 20 and 21. A review of the corners, the drawn core
and a numerical copy of the calibration added findings 22 to 37, and the
estimator's command on loops with comparator offsets findings 38 and 39. Each
finding below gives the failing case, its severity, the fix, and the test or run
that covers it. A finding whose repair is not made yet says so, and its part
stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With v the sum of the unit signals and ETF1 + ETF2 = 1 - NTF, an error
       common to all 14 units reproduces the in-band output, so an
       unconstrained least-squares solve returns about 1 % of the true unit
       errors.
     - high
     - Solve inside the zero-sum subspace of each DAC, with d1_j and
       r_j = d2_j - d1_j as unknowns.
     - ``model/estimator.py``. ``tests/test_estimator.py`` recovers a planted
       pattern within a tenth of each unit, fails a flipped sign and a factor
       of 2, and shows the unconstrained solve returning about -1 for every
       unit.
   * - 2
     - The kit's mismatch draws are about 0.1 % per unit, and a mean-removed
       set always holds a unit near zero, so a tenth of it cannot be
       recovered.
     - high
     - Prove the estimator on planted zero-mean sets (every DAC1 unit at least
       0.5 %, every DAC2 unit at least 3 %).
     - The estimator row of the model bench, on planted sets drawn for each
       sample on top of that sample's kit draws.
   * - 3
     - DAC2 is seen only through ETF2 (-24 dB at 1 MHz), and 65536 clocks
       leave DAC2 errors recovered to 0.28 to 0.35 of their size.
     - high
     - Capture length (2^18 to 2^20 clocks) and tone placement (3 to 3.8 MHz)
       set by a recovery sweep in the model.
     - ``make recovery-sweep`` (``model/sweep.py``), recorded in
       ``doc/model.rst``. Finding 22 takes it further.
   * - 4
     - Two tones at -8 dBFS drive int1 to 0.5 V and the quantizer past its
       range, and OTA1 compression puts IM3 inside the mask.
     - high
     - Tones at -10 dBFS each, integrator distortion measured at the capture's
       swing, headroom of 0.6 V +- 0.25 V per side.
     - The model bench prints capture_int1_peak_v and capture_int2_peak_v, and
       the model carries each OTA's cubic virtual-ground error from its DC
       transfer (``benches/model_vg.sp``).
   * - 5
     - At ff_cold a mid TRIM code over-drives int2 during the two-tone capture,
       and TRIM 0 makes the loop unstable. TRIM had no reset value.
     - medium
     - TRIM resets to 15. The code is chosen from a -20 dBFS capture before
       the two-tone capture is taken.
     - The model bench chooses its code from a -20 dBFS capture taken at
       TRIM 15 (``model/trim.py``, finding 25). The TRIM register of
       ``dsm_cal`` resets to 15, and its testbench (row rtl_bench) reads 15
       from the TRIM port and through the register port after reset.
   * - 6
     - A 200-clock record with a 2 MHz tone puts the tone at bin 3.125, and an
       FFT reads the window rather than the loop (21 to 29 dB on an ideal
       loop).
     - high
     - Zero start phase, sine fit at the known frequency over the last 192
       clocks, residual Hann-windowed and summed to 4 MHz.
     - loop200 bench (``measure.post loop200``) and the sine-fit tests in
       ``tests/test_measure.py``. On transistors the operating point has both
       integrators at a rail, so the bench runs 32 clocks of recovery before
       the 200 it measures (see the failures log).
   * - 7
     - mod_tt read without a window leaks out-of-band noise into the band (42
       to 63 dB on an ideal loop).
     - medium
     - Zero start phase and a coherent tone. The reading that replaced the
       Hann window is under finding 12.
     - mod_tt bench (``measure.post mod_tt``) and ``tests/test_measure.py``.
   * - 8
     - About 600 PSP devices at 150 to 300 time points a clock make mod_tt take
       16 to 33 minutes, twice the first estimate.
     - medium
     - Record the CPU cost per clock, start mod_tt first, and choose its record
       length with its tolerance (finding 13) and its reading (finding 12).
     - mod_tt is the first bench of ``signoff/ctdsm.toml``. The costs per clock
       and the CPU time of mod_tt are recorded in the README.
   * - 9
     - The body capacitance of an rppd unit (about 23 fF for Ru1) gives a mean
       delay of Ru C/6, about 0.2 ns, but the kit's model lumps it at the ends,
       so no bench could see it.
     - medium
     - Budget Ru C/6, netlist every unit as the series segments that the layout
       draws, and let the model add what remains.
     - Netlisting: every DAC unit in ``cells/dac1.sch`` and ``cells/dac2.sch``
       is four series rppd segments. ``benches/dac_step.sp`` prints each
       unit's delay and current step, and DAC1 is now the extraction of the
       drawn array: 158 to 221 ps over the four corners, about 5.5 ps more
       than the schematic at tt (``doc/corners.rst``). No row holds it; the
       model is to take these figures.
   * - 10
     - The mean squared DAC step is 6.9 units squared, so 3 ps rms of jitter
       gives 80 dB in band, not 85 dB.
     - low
     - Budget corrected. It does not move the SNDR row.
     - The model carries 3 ps rms of clock jitter on every DAC edge in each
       of its rows.
   * - 11
     - The leaf cells were written by a program and joined every pin by a
       label, with no wire and no symbol, so no topology could be read in
       xschem and no cell could be edited without the program.
     - medium
     - The writer is gone and the ``.sch`` files are the sources. ota1, ota2,
       cmp and bias are drawn with wires, the arrays (DACs, trim banks,
       ladder, retiming) keep their labels, and every leaf cell has its
       symbol.
     - Reading the cells in xschem. At the redraw every cell's netlist was
       compared with the old one device by device (same names, nodes and
       sizes), and ota1_loop, ota2_loop, cmfb1, cmfb2, cmp_resolve and
       ladder_kick gave the same figures at tt.
   * - 12
     - 512-clock records of the ideal loop read by a Hann window with the
       tone's bin and two on each side left out come out 1.6 dB high on
       average and up to 10.8 dB high, because about 40 % of the in-band
       noise lies below 1.5 MHz.
     - high
     - mod_tt records 512 clocks after 64 of settling and reads them through
       a 129-tap lowpass at 1.5 times the band edge, which leaves 384
       samples with the tone on bin 3. DC and the tone's bin are counted at
       their neighbours' level. 640 clocks would halve the worst overshoot
       but cost about 11 more minutes of CPU.
     - ``tests/test_shaped_sndr.py``: 512 records of 512 clocks from four
       seeded runs of ``model/loop.py`` against the SQNR of their 65536-clock
       runs read -0.86 dB on average, with a spread of 1.86 dB and at most
       +6.4 dB. The test holds the mean between -1.1 and -0.6 dB, the spread
       under 2 dB and the maximum under +6.6 dB, and the old reading fails
       it. The study is ``tools/shaped_sndr.py``.
   * - 13
     - The same 512 clocks read 57.1 dB at reltol 1e-3 and 65.8 dB at 1e-4
       under gear, with more noise near the band edge at 1e-3.
     - high
     - The tolerance is chosen by convergence. Gear at reltol 3e-4 is the
       cheapest setting whose SNDR lies within 1 dB and whose swings lie
       within 2 % of a run at 1e-4. 1e-3 fails it by 8 % on int2's peak.
     - The convergence runs of loop200 and mod_tt at tt recorded in
       ``doc/convergence.rst``. loop200 and mod_tt run at reltol 3e-4 in CI.
   * - 14
     - mod_tt stopped at 2.47 us under trap with "Timestep too small ...
       node vdd", after "singular matrix: check node xdut.xi2.zp".
     - high
     - No circuit fault. At 2.473 us comparator 4 resolves a 1.7 mV
       overdrive, and trapezoidal integration rings while it regenerates, so
       the step falls to about 1e-21 s. ZP is joined to the rest of the
       circuit only by the C2 capacitors and Rz, so at such steps its row is
       the first to become numerically singular, and Newton fails. With
       1 GOhm from every node to ground (rshunt), or with the damped trap of
       xmu = 0.4, the same run went through. The transient benches use gear.
     - A probe of the trap run at tt saving ZP, ZN, the integrators and every
       comparator's latch nodes, and the two variants to 2.6 us, run by hand.
       mod_tt runs to its end under gear at tt in CI, and ran once by hand at
       ss_cold (see the README).
   * - 15
     - ota1_noise drives both inputs from one source, and ngspice refers the
       noise to that source, so the bench prints half of OTA1's input noise.
       Driven from one input it is 10.5 nV/rtHz at tt against a budget of 8.4.
     - high
     - Drive one input, test the bench on an amplifier of known gain, and
       enlarge the input pair or rewrite the noise budget.
     - ``benches/ota1_noise.sp`` drives inp alone and checks its own method on
       an amplifier of gain 100 with 10 kOhm in each input, which it reads
       within 0.1 % of sqrt(8 k T 10k) (check_ratio = 1.000 at tt and
       ss_hot). OTA1 reads 10.5 nV/rtHz over the band at tt and 12.6 at
       ss_hot, mostly flicker noise. The input pair is kept, because a larger
       one would load the virtual grounds of the drawn core, and the budget
       is rewritten with the true figure: 24.8 nV/rtHz at the input at a
       noise gain of 2.37, with Rin (16) and DAC1 (19) 35 nV/rtHz in all and
       a thermal SNR of 72 dB at tt and 71 dB at ss_hot, far above the 56 dB
       SNDR row. ota1_loop runs in CI as before.
   * - 16
     - The bias mirrors run at 0.3 to 0.5 V more Vds than their diodes, so
       XMN1 gives +28 % at ff_cold and OTA1's loop UGF at ss_hot reads 19 %
       high with int1 at full swing.
     - medium
     - Cascoded or replica-biased mirrors, or much longer devices.
     - Every mirror in ``cells/bias.sch`` is cascoded, with resistors setting
       the reference devices' drain voltages. ``benches/bias_currents.sp``
       prints every branch at the four corners (``signoff sim``): the OTA
       bias lines stay within 19.97 to 20.32 uA (20 uA aimed) and the CMFB
       lines within 9.99 to 10.16 uA, against 18.9 to 23.1 uA before. OTA1's
       tail now spans 224 to 252 uA against 213 to 284 uA.
   * - 17
     - At the slow corners with the outputs at 0.6 +- 0.25 V, the CMFB tail and
       OTA2's tail keep only 17 to 31 mV of Vds - Vdsat.
     - low
     - An operating-point bench that prints the smallest margins, and any
       device under 50 mV widened or re-biased.
     - ``benches/headroom.sp`` prints each OTA's smallest Vds - Vdsat at its
       operating point and with the outputs at 0.6 +- 0.25 V per side. Both
       CMFB tails (0.5 um now) keep 53 to 55 mV, and OTA2 keeps 48.6 to
       49.2 mV (its tail at ss_cold and output device at ss_hot). OTA1's
       output PMOS keeps 35 mV at ss_hot at that full swing, over 100 mV at
       the 0.33 V peak that loop200 records; wider output devices cost 8 to
       12 % of the loop's unity-gain frequency and were not kept. Both stand
       in ``signoff/pending`` under headroom.
   * - 18
     - At ff_cold with TRIM 6, int2 peaks at 0.502 V and loop200 reads 43 dB.
     - medium
     - Every bench that depends on RC finds its own code at its corner.
     - ``benches/trim.inc``, included by ota1_loop, ota2_loop, cmfb1, cmfb2,
       loop200 and mod_tt, runs six AC runs on a replica of Rin and one C1
       bank in the bench's own deck and sets the code nearest to
       1/(2 pi 7.876k 2.1p) = 9.623 MHz before the bench's own analysis. Each
       bench prints trim_code: with the extracted C1 bank 5 at tt, 0 at
       ss_cold and ss_hot, 14 at ff_cold, and loop200 at ff_cold reads
       0.295 V on int2 (README, results).
   * - 19
     - The comparators' SR latches hold a state that no DC solution can
       choose, so the operating point of cmfb1 landed on their metastable
       point or, at ss_cold, on ngspice's transient fallback.
     - low
     - The loop-gain benches that carry the comparator bank (cmfb1, cmfb2,
       ota2_loop) hold each latch output at the decision of the static DAC
       code through 500 Ohm, and add 1 TOhm from every node to ground so that
       the DAC segment nodes stay regular during the DC search. The phase
       margins did not move.
     - cmfb1, cmfb2 and ota2_loop at the four corners with ``signoff sim``
       showed no transient operating point, and neither does the CI run.
   * - 20
     - Only a configuration of kind analog requires DRC, LVS and a simulation
       of the extracted netlist, and the plan named none for the drawn
       integrator core. The ota1 rows would then pass on the schematic while
       layout parasitics lower the unity-gain frequency, and two swapped DAC1
       segments would go unseen. The model's systematic DAC errors had no
       source.
     - high
     - A configuration of kind analog for the first integrator core (OTA1 with
       its CMFB, the C1 banks, Rin and the DAC1 array) with DRC, LVS and the
       ota1_loop and cmfb1 benches on the extracted netlist. Once drawn, the
       core's layout key goes into ``signoff/ctdsm.toml`` so that the ota1 rows
       and the model's DAC errors use the fresh extraction.
     - ``layout/int1.tcl`` draws ota1, capbank1 and dac1 (with Rin).
       ``signoff/int1.toml`` passes DRC and LVS on all three, and a planted
       fault that draws two DAC1 unit groups in each other's places, which
       DRC and LVS pass, is caught by the centroid test
       ``tests/test_dac1_layout.py`` in its faults check. ``make pex`` merges the parallel fingers of Magic's
       extraction into m copies of one finger (OTA1: 312 fingers, 19
       devices), which reads the same OTA1 loop as the fingers as drawn
       (563.17 MHz, 68.24 deg at tt). With the three cells' layout keys and
       these netlists in ``signoff/ctdsm.toml`` every row held at the four
       corners on the extracted core (``signoff run`` on commit 3c578ee,
       README), loop_tt 59.9 dB, and ``signoff/int1.toml`` matches the
       merged netlists to the schematic in its pex check. Its row ota1_ugf
       stays pending there because its loop load (int2 and the bias cell) is
       not drawn.
   * - 21
     - The offline trim chooser reads RC from the out-of-band noise shape, but
       DAC delay moves that shape too. The plan's loop gives an NTF gain of 4.05
       at fs/2 and 1.97 at fs/4 nominally, 3.17 and 2.51 at RC = 0.80, and
       2.90 and 2.44 at nominal RC with 0.55 T of delay, so a chooser that
       fits RC alone takes a 55 % duty clock for a fast corner.
     - medium
     - The trim chooser fits RC and DAC delay together. It is tested on model
       captures at both RC extremes and at 45 % and 55 % duty, and its code is
       the one used by the model's SNDR, SFDR and estimator rows.
     - ``model/trim.py`` fits RC, DAC delay and threshold gain together
       against the model's own captures (finding 25), and its code is the one
       the model's rows use. ``tests/test_trim.py`` runs it at both RC
       extremes, 45 % and 55 % duty and threshold gains of 0.93 and 1.06.
   * - 22
     - Tones at 3.2 and 3.6 MHz, -10 dBFS each, on planted sets: plain least
       squares fails the estimator row at 2^18 clocks, and a solve weighted
       by 1/abs(NTF) at 2^20 clocks fails 4 of 12 sets at 0.6 T of DAC
       delay, because the outer units switch only at codes +-7.
     - high
     - The solve is whitened by 1/abs(NTF), the signal void is applied to the
       regressors too and sized in Hz, and capture length and tones come from
       a recovery sweep judged by the row's own statistic at the measured
       delay.
     - Estimator row; ``make recovery-sweep``, recorded in ``doc/model.rst``
       with its failures. The comparator offsets' share of the quantization
       error is solved for beside the unit errors (finding 38).
   * - 23
     - With the kit's draws alone the uncalibrated SFDR is already above
       70 dB in most draws, so the calibrated SFDR row cannot tell a working
       calibration from none.
     - high
     - The model bench prints the SFDR before and after calibration with the
       estimator's planted sets, and a row of the project's own holds the
       calibrated figure to 70 dB at every corner and sample, with a stretch
       row at 78 dB.
     - Rows sfdr_planted_cal and sfdr_planted_cal_stretch in
       ``signoff/ctdsm.toml``, and sfdr_uncal_tt, at which the planted DAC2
       segment fault is aimed. The logic fault (H2's delay line one
       register short) is caught by rtl_bench.
   * - 24
     - The old loop model read the integrators only at the sampling edges
       (int1 20 % and int2 66 % low at -6 dBFS and 2 MHz) and summed both
       DACs into one input.
     - medium
     - ``model/modulator.py`` has a column for every unit of each DAC with its
       own delay and current, the direct term on DAC2 only, and takes the
       peaks at every switching instant.
     - ``tests/test_modulator.py`` against a fine-step integration; the row
       swing_agreement (bench agree).
   * - 25
     - A trim chooser that fits the linear NTF to -20 dBFS captures is one to
       two codes off, and the corner threshold gains add about 5 % of RC.
     - medium
     - ``model/trim.py`` matches the capture against the model's own captures
       at the same level over RC, DAC delay and threshold gain.
     - ``tests/test_trim.py`` at both RC extremes, 45 % and 55 % duty and
       threshold gains of 0.93 and 1.06: within one code of the best in 10 of
       11 cases. The case of RC 0.80 with a threshold gain of 1.06 chooses two
       codes high and stays in as a listed miss.
   * - 26
     - Truncating ETF2's impulse response in logic loses its zero at DC.
     - medium
     - H2 = a0 z^-1 + (1 - z^-1)(a1 z^-1 + a2 z^-2) in ``rtl/dsm_cal.sv``,
       with a0 for the part of ETF2 that OTA1's finite gain leaves at DC.
       Tables of 12 fractional bits and coefficients of 12 bits, chosen by
       the planted-set SFDR through the fixed-point path (8 bits left 9 of
       12 samples under 78 dB, 10 bits 4, 12 bits equal the exact ETF2).
     - The word-length sweep in ``doc/model.rst``; the model rows sfdr_cal
       and sfdr_planted_cal through ``model/correction.py``, which rtl_bench
       compares with the logic bit for bit.
   * - 27
     - DAC1's 0.3 um virtual-ground buses tapped at one end give unit errors
       of -0.060 to +0.056 %, and each switch-end segment faced the other
       side's virtual-ground end through about 1 fF.
     - medium
     - 2 um buses tapped at the array centre, units in alternating directions
       with grounded strips between them.
     - Hand estimate in ``doc/failures.rst`` (at most 0.007 % from the bus,
       at most 0.027 % from the coupling); dac_units and dac_step on the
       redrawn array (``doc/corners.rst``).
   * - 28
     - Nothing checked the array's symmetry, and the layout fault was caught
       only because two pins vanished.
     - medium
     - A test of every unit's centroid and mirrored sides on the drawn
       array, and a placement-only layout fault.
     - ``tests/test_dac1_layout.py``; the fault dac1_groups_exchanged in
       ``signoff/int1.toml``.
   * - 29
     - The mismatch sweeps simulated the drawn core from its schematic, and
       merged fingers carry sqrt(m) times the l and w mismatch.
     - low
     - The sweeps take the cell keys of the drawn core, and the merge tool
       says what its sampled runs overstate.
     - ``sweeps/mismatch.toml`` and ``tools/merge_fingers.py``. The sweeps
       have not been run again on the extracted core.
   * - 30
     - OTA1's input-pair dummies sit on their own diffusion and INP owns both
       end fingers.
     - low
     - ABBA BAAB with the sources outside and the dummies on the same
       diffusion.
     - Not built yet (OTA1 layout).
   * - 31
     - Both CMFB loops are only conditionally stable.
     - high
     - A common-mode path that is stable open loop, and a loop measurement
       that prints the gain margin below the crossover.
     - Not built yet (common-mode repair).
   * - 32
     - The comparator thresholds follow int2's output common mode, and
       cmp_offset reads them at exactly 0.600 V.
     - medium
     - The model takes its thresholds from the bank at int2's real output
       common mode, through int2's output impedance (``benches/model_cmp.sp``).
     - The model bench. Referencing CMFB2 to the ladder is not built yet.
   * - 33
     - OTA1's noise is flicker across the band, and one average misstated it.
     - low
     - The model takes the input-referred spectrum from 1 kHz to 4 MHz.
     - ``benches/model_noise.sp`` with its check on an amplifier of known gain
       and noise.
   * - 34
     - The trim replica is not the loop's RC, and the slow corners have no
       code to spare.
     - medium
     - A replica with a DAC1 unit and its switch, a smaller fixed capacitor,
       trim at 27 C.
     - Not built yet. The model takes its RC per code from replicas of both
       banks (``benches/model_rc.sp``).
   * - 35
     - The crossed-corner record claimed every row, but loop200 was not run
       there.
     - low
     - The record says which benches ran.
     - ``doc/corners.rst``.
   * - 36
     - reltol 1e-4, the convergence reference, stops at 199 ns on the
       extracted core.
     - medium
     - A tighter reference that runs, and chgtol 1e-13 only if it passes the
       check at tt and a slow corner.
     - ``doc/convergence.rst``: reltol 2e-4 runs loop200 to its end at tt and
       ss_cold and serves as the reference (1.5e-4 stops at 797 ns). It takes
       another decision in the start-up (clock 5 or 6) and its peaks differ
       from CI's setting by 4 to 12 %, so the 2 % check fails for a reason
       that no tolerance removes; reltol 2.5e-4 makes CI's decisions over
       all 231 clocks. chgtol 1e-13 is not taken: mod_tt with it stopped at
       348 ns at ss_cold. No reference run of mod_tt.
   * - 37
     - The trim search ran its six AC runs on the slow solver.
     - low
     - KLU after each reset inside the trim loop; vntol and abstol ten times
       looser.
     - KLU in ``benches/trim.inc`` gave the same code and frequency byte for
       byte and saved 101 s of CPU on each modulator deck, but its operating
       point failed in ota1_loop at ss_hot in CI, so the search runs on Sparse
       (``doc/convergence.rst``). loop200 and mod_tt run vntol 1e-5 and
       abstol 1e-11, which made the same decisions as vntol 1e-6 and abstol
       1e-12 over all 231 clocks of loop200 at tt.
   * - 38
     - The estimator row met only with each sample's own loop; run as the
       product runs it, it read 0.112 to 0.174 at the slow corners.
     - high
     - The bench runs the command; the solve carries the offsets' error
       terms and reads RC from the capture.
     - Estimator row; ``make offset-sweep`` (four of 76 cases over 0.1,
       listed).
   * - 39
     - The RC read from the capture was mapped to the banks' mean, but ETF2
       goes as RC1; at tt DAC2 read 0.103.
     - medium
     - The reading is mapped to RC1.
     - ``tests/test_estimator.py``, the tt case; ``make offset-sweep``.

The reviewers also confirmed that the loop filter matches (1 - z^-1)^2 sample
by sample, that the correction leaves exactly NTF E1, that reference power is
about 60 uW, that the trim covers RC from 0.804 to 1.223 with at most 1.2 %
residual, that SQNR stays within 62.6 to 65 dB for DAC delays of 0.45 T to
0.7 T, that the comparator's 3 sigma offset is under a quarter step (on the
plan's 6 mV sigma; the present sizes give 5.8 mV for the bank, but 6.0 to
7.2 mV for the outer comparators over 60 samples, listed under cmp-offset),
and that the loop recovers from a +3 dBFS burst.
