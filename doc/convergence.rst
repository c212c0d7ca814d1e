Simulator tolerance
===================

The transient benches of the whole modulator (loop200, mod_tt and
mod_tt_1024) run gear integration with KLU, a largest step of 0.5 ns,
reltol 3e-4, vntol 1e-5 and abstol 1e-11, with chgtol at its default of
1e-14. The trim search that precedes them (``benches/trim.inc``) runs its six
AC analyses under the configuration's reltol 1e-4 on the Sparse solver. CI
simulates the drawn first-integrator core (ota1, capbank1, dac1) from its
merged extraction, and every run below used that netlist.

The first round of runs went through ``signoff sim`` at the named corner on
2026-12-21, with the benches of commit fd51b41 or a copy of a deck whose transient option
line alone was changed. Up to five runs of this check shared 8 cores with
other work (load 6 to 13), so CPU time is given rather than wall time. It is
user plus system time from ``/usr/bin/time`` around ``signoff sim``, the post
script included, and it reads high against a run on an idle machine.

Solver of the trim search
-------------------------

``reset`` puts the circuit back on the Sparse solver, so an ``option klu``
given before the search is lost at its first reset. Setting KLU again after
every reset gave the runs below, but in the clean-clone CI run of commit
366ea57 the operating point of ota1_loop's trim search at ss_hot failed on
KLU (the DC search fell back on the transient op, which stopped with
'timestep too small'), so the row ota1_ugf had no figure there. The search
therefore runs on Sparse again, as in every earlier CI run, and the 101 s
that KLU saved on each modulator deck are given up.

.. list-table:: ota1_loop at tt, trim search on Sparse and on KLU
   :header-rows: 1

   * - Trim solver
     - trim_code
     - trim_fc_mhz
     - ugf_mhz
     - pm_deg
     - dc_gain_db
     - CPU (s)
   * - Sparse (commit c3e7b5d)
     - 5
     - 9.73885
     - 563.17
     - 68.2384
     - 48.7634
     - 112
   * - KLU (commit fd51b41)
     - 5
     - 9.73885
     - 563.17
     - 68.2384
     - 48.7634
     - 109

The log of each run names the solver of all eight analyses (Sparse in the
first, KLU in the second). The trim output lines are byte-identical, and so
are the three figures. On this deck KLU saves only 3 s. On the modulator
deck of loop200 and mod_tt the search alone (the loop200 deck with its
transient left out, at tt) took 201 s of CPU on Sparse and 100 s on KLU, and
printed the same trim_code and trim_fc_mhz.

Every run of the check below found code 5 (9.73885 MHz) at tt and code 0
(9.68646 MHz) at ss_cold.

Settings
--------

.. list-table::
   :header-rows: 1

   * - Setting
     - reltol
     - vntol
     - abstol
     - chgtol
   * - reference
     - 2e-4
     - 1e-6
     - 1e-12
     - 1e-14
   * - CI (commit fd51b41)
     - 3e-4
     - 1e-5
     - 1e-11
     - 1e-14
   * - before (commit c3e7b5d)
     - 3e-4
     - 1e-6
     - 1e-12
     - 1e-14

All three use gear, KLU and a largest step of 0.5 ns. reltol 1e-4, the
reference of the earlier check on the schematic, stops loop200 at 199 ns on
the extracted core (see Design failures), so the reference is reltol 2e-4
with the default vntol, abstol and chgtol.

A setting passes when mod_tt's sndr_db lies within 1 dB of the reference and
loop200's int1_peak_v and int2_peak_v lie within 2 % of it. Power is given
for the record. loop_function (loop200's sndr_db, a sine fit over 192 clocks)
spreads by more than 15 dB between records of an ideal loop, so it is listed
but not compared. "Same decisions" counts the clocks, from the first read,
over which a run's output codes equal those of the reference.

loop200
-------

A second round of runs on commit 315284d (2026-12-21), each through
``signoff sim signoff/ctdsm.toml loop200 --corner C`` in a copy of the
repository whose transient option line alone was changed. These runs used
the development machine's faster build of ngspice 45; the CI setting gave
the same figures on it as the stock build gives in CI (int1_peak_v 0.332 V
and int2_peak_v 0.301 V at tt, 0.341 and 0.325 V at ss_cold in the CI run of
commit 366ea57), so the figures compare, but its times are not CI's and are
given as time points instead.

.. list-table:: loop200 under each setting
   :header-rows: 1

   * - Setting
     - Corner
     - int1_peak_v
     - int2_peak_v
     - power_mw
     - First clock whose code differs from the CI setting's
     - Time points
   * - CI (3e-4, 1e-5, 1e-11)
     - tt
     - 0.33192
     - 0.30053
     - 4.1701
     -
     - 33044
   * - before (3e-4, 1e-6, 1e-12)
     - tt
     - 0.33192
     - 0.30045
     - 4.1701
     - none in 231
     - 33048
   * - reltol 2.5e-4 (1e-6, 1e-12)
     - tt
     - 0.33193
     - 0.30055
     - 4.1705
     - none in 231
     -
   * - reference (2e-4, 1e-6, 1e-12)
     - tt
     - 0.35173
     - 0.33795
     - 4.1666
     - 6
     - 37992
   * - reltol 1.5e-4 (1e-6, 1e-12)
     - tt
     - stopped at 797 ns
     -
     -
     -
     -
   * - CI with chgtol 1e-13
     - tt
     - 0.34080
     - 0.32630
     - 4.1641
     - 9
     - 17418
   * - CI
     - ss_cold
     - 0.34082
     - 0.32508
     - 3.5009
     -
     - 34591
   * - reference
     - ss_cold
     - 0.35911
     - 0.33777
     - 3.4994
     - 5
     - 39663
   * - CI with chgtol 1e-13
     - ss_cold
     - 0.33770
     - 0.31639
     - 3.4990
     - 67
     - 17496

The looser vntol and abstol of the CI setting make the same decisions as
the before setting over all 231 clocks at tt, and so does reltol 2.5e-4. The
reference, reltol 2e-4, takes another decision in the start-up, at clock 6
at tt and clock 5 at ss_cold, where int1 still swings to 1.17 V and a
comparator decides from a small overdrive, and from there follows another
sequence. Its peaks then differ from the CI setting's by +6.0 % and +12.5 % at
tt and +5.4 % and +3.9 % at ss_cold, more than the 2 % the check asks for.
This is not an error that a tighter tolerance shrinks: reltol 1.5e-4 stops
with "timestep too small" at 797 ns, and the two sequences are both
solutions of the same circuit within its numerical noise, as a loop's
decisions are. The peak of one 232-clock run moves by that much between
sequences: over 20 noise seeds of the model at tt (agreement bench) int1's
peak spreads by 18 % and int2's by 36 % from lowest to highest. The
swing rows hold 0.14 V or more of margin on both sequences, 0.5 V against
0.36 V at most. The CI setting is therefore kept, and the check against
the reference is recorded as failed at the 2 % level for the reason above.

mod_tt
------

.. list-table::
   :header-rows: 1

   * - Setting
     - Corner
     - sndr_db
     - Time points
   * - CI
     - tt
     - 61.8 (CI run of commit 366ea57)
     -
   * - CI with chgtol 1e-13
     - tt
     - 61.96
     - 43349
   * - CI
     - ss_cold
     - 62.58
     - 85747
   * - CI with chgtol 1e-13
     - ss_cold
     - stopped at 348 ns ("timestep too small" at node vdd)
     -

A reference run of mod_tt (reltol 2e-4) took more than 100 minutes of CPU on
the stock build and was stopped by the bench's limit in the first round; it
was not run again.

chgtol
------

chgtol 1e-13 halves loop200's time points (17418 against 33044 at tt) and
would cut mod_tt, the run that sets CI's length, by about as much, but it
is not taken: mod_tt with it stopped at 348 ns at ss_cold, and at tt
loop200 follows another decision sequence from clock 9, with peaks 2.7 %
and 8.6 % above the CI setting's. mod_tt's SNDR at tt, 61.96 dB against
61.8 dB, was within the 1 dB asked for.

Earlier check on the schematic
------------------------------

On 2026-12-20, with every cell on its schematic, loop200 at tt made the same
decisions over all 232 clocks at reltol 3e-4 and 1e-4, and the swings agreed
within 0.02 %. At reltol 1e-3 it followed another decision sequence, and
int2's peak differed by 8 %, so 1e-3 failed. mod_tt at tt read 62.50 dB at
3e-4 and 61.59 dB at 1e-4 over 512 clocks. Under trapezoidal integration at
reltol 1e-3 the same bench stopped at 2.473 us (see Design failures).
