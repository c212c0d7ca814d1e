Simulator tolerance
===================

The transient benches of the whole modulator (loop200 and mod_tt) run gear
integration with KLU, a largest step of 0.5 ns and reltol 3e-4. That is the
cheapest setting whose figures lie within 1 dB (SNDR) and 2 % (peak swing) of
a run at a tighter tolerance. The check below was run at tt with TRIM 6 on
2026-12-20, each bench alone through ``signoff sim`` on the schematic, with
the other runs of the check sharing the machine's cores. Wall time is given,
which on a machine with a free core for every run is close to the CPU time.

loop200
-------

.. list-table::
   :header-rows: 1

   * - reltol
     - sndr_db
     - int1_peak_v
     - int2_peak_v
     - power_mw
     - wall time (232 clocks)
   * - 1e-3
     - 61.24
     - 0.3171
     - 0.2915
     - 3.959
     - 869 s
   * - 3e-4
     - 58.25
     - 0.3273
     - 0.3158
     - 3.960
     - 1261 s
   * - 1e-4
     - 58.25
     - 0.3273
     - 0.3157
     - 3.961
     - 1786 s

At 3e-4 and 1e-4 the loop makes the same decisions over all 232 clocks, and
the swings agree within 0.02 %. At 1e-3 it follows another decision sequence,
and int2's peak differs by 8 %, so 1e-3 fails the check.

mod_tt
------

Both runs recorded 64 + 640 clocks, and the 512-clock record that mod_tt
reads is the first 512 of the 640 after settling.

.. list-table::
   :header-rows: 1

   * - reltol
     - 512 clocks (mod_tt)
     - 640 clocks
     - wall time (706 clocks)
   * - 3e-4
     - 62.50 dB
     - 61.69 dB
     - 3702 s
   * - 1e-4
     - 61.59 dB
     - 60.52 dB
     - 5324 s

The two runs make the same decisions for the first 233 clocks and then part,
as a chaotic loop does, so the later clocks are two records of the same loop
rather than one record at two accuracies. The 512-clock readings lie 0.91 dB
apart, within the 1 dB of the check and within the spread of the reading
itself (1.86 dB on the loop model). Under trapezoidal integration at reltol
1e-3 the same bench stopped at 2.473 us (see the failures log).

The same bench at ss_cold, run once by hand at reltol 3e-4 with TRIM 6, ran to
its end with no ngspice error and read 58.16 dB over its 512 clocks (57.30 dB
over 640) in 4028 s of wall time.
