Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who saw only
the specification and the plan and worked concrete cases through it. A second
reading of the plan and the specification added findings 11 and 12. Each finding
below gives the failing case, its severity, the fix taken into the plan, and the
test or run that covers it. A finding whose part is not built yet says so, and
its part stands in ``signoff/pending``.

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
     - Not built yet (estimator and its unit tests).
   * - 2
     - The kit's mismatch draws are about 0.1 % per unit, and a mean-removed
       set always holds a unit near zero, so a tenth of it cannot be
       recovered.
     - high
     - Prove the estimator on planted zero-mean sets (every DAC1 unit at least
       0.5 %, every DAC2 unit at least 3 %).
     - Not built yet (estimator row of the model).
   * - 3
     - DAC2 is seen only through ETF2 (-24 dB at 1 MHz), and 65536 clocks
       leave DAC2 errors recovered to 0.28 to 0.35 of their size.
     - high
     - Capture length (2^18 to 2^20 clocks) and tone placement (3 to 3.8 MHz)
       set by a recovery sweep in the model.
     - Not built yet (model recovery sweep).
   * - 4
     - Two tones at -8 dBFS drive int1 to 0.5 V and the quantizer past its
       range, and OTA1 compression puts IM3 inside the mask.
     - high
     - Tones at -10 dBFS each, integrator distortion measured at the capture's
       swing, headroom of 0.6 V +- 0.25 V per side.
     - Not built yet (the model prints the peak swing during the capture).
   * - 5
     - At ff_cold a mid TRIM code over-drives int2 during the two-tone capture,
       and TRIM 0 makes the loop unstable. TRIM had no reset value.
     - medium
     - TRIM resets to 15. The code is chosen from a -20 dBFS capture before
       the two-tone capture is taken.
     - Not built yet (model run over all codes, reset test of the logic).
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
     - mod_tt read with a rectangular window leaks out-of-band noise into the
       band (42 to 63 dB on an ideal loop).
     - medium
     - Periodic Hann window, DC with its lobe and the tone's bin with two on
       each side excluded, zero start phase.
     - mod_tt bench (``measure.post mod_tt``) and the Hann tests in
       ``tests/test_measure.py``.
   * - 8
     - About 600 PSP devices at 150 to 300 time points a clock make mod_tt take
       16 to 33 minutes, twice the first estimate.
     - medium
     - Record the CPU cost per clock of loop200 at the first landing, start
       mod_tt first, and cut it to 512 clocks if it passes 25 minutes.
     - mod_tt is the first bench of ``signoff/ctdsm.toml``. The 1024-clock
       record took 32.7 CPU minutes, so mod_tt runs 512 clocks with the tone
       at bin 4, and the 1024-clock record is a make target. The costs are
       recorded in the README.
   * - 9
     - The body capacitance of an rppd unit (about 23 fF for Ru1) gives a mean
       delay of Ru C/6, about 0.2 ns, but the kit's model lumps it at the ends,
       so no bench could see it.
     - medium
     - Budget Ru C/6, netlist every unit as the series segments that the layout
       draws, and let the model add what remains.
     - Netlisting: every DAC unit in ``cells/dac1.sch`` and ``cells/dac2.sch``
       is four series rppd segments. ``benches/dac_step.sp`` prints the unit
       delays (150 to 257 ps over the four corners, run with ``signoff sim``
       while designing), but no row holds it yet.
   * - 10
     - The mean squared DAC step is 6.9 units squared, so 3 ps rms of jitter
       gives 80 dB in band, not 85 dB.
     - low
     - Budget corrected. It does not move the SNDR row.
     - Not built yet (model run with jitter).
   * - 11
     - Only a configuration of kind analog requires DRC, LVS and a simulation
       of the extracted netlist, and the plan named none for the drawn
       integrator core. The ota1 rows would then pass on the schematic while
       layout parasitics lower the unit-gain frequency, and two swapped DAC1
       segments would go unseen. The model's systematic DAC errors had no
       source.
     - high
     - A configuration of kind analog for the first integrator core (OTA1 with
       its CMFB, the C1 banks, Rin and the DAC1 array) with DRC, LVS and the
       ota1_loop and cmfb1 benches on the extracted netlist. Once drawn, the
       core's layout key goes into ``signoff/ctdsm.toml`` so that the ota1 rows
       and the model's DAC errors use the fresh extraction.
     - Not built yet (layout). The rule stands in ``signoff/pending`` under
       int1-layout.
   * - 12
     - The offline trim chooser reads RC from the out-of-band noise shape, but
       DAC delay moves that shape too. The plan's loop gives an NTF gain of 4.05
       at fs/2 and 1.97 at fs/4 nominally, 3.17 and 2.51 at RC = 0.80, and
       2.90 and 2.44 at nominal RC with 0.55 T of delay, so a chooser that
       fits RC alone takes a 55 % duty clock for a fast corner.
     - medium
     - The trim chooser fits RC and DAC delay together. It is tested on model
       captures at both RC extremes and at 45 % and 55 % duty, and its code is
       the one used by the model's SNDR, SFDR and estimator rows.
     - Not built yet (model). The NTF figures come from ``model/ntf.py``
       (``python3 -m model.ntf``). The rule stands in ``signoff/pending`` under
       trim-chooser.

The reviewers also confirmed that the loop filter matches (1 - z^-1)^2 sample
by sample, that the correction leaves exactly NTF E1, that reference power is
about 60 uW, that the trim covers RC from 0.804 to 1.223 with at most 1.2 %
residual, that SQNR stays within 62.6 to 65 dB for DAC delays of 0.45 T to
0.7 T, that the comparator's 3 sigma offset is under a quarter step, and that
the loop recovers from a +3 dBFS burst.
