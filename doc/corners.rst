Corners, crossings and mismatch
===============================

Every bench whose figure depends on RC finds its own trim code in its own
deck. ``benches/trim.inc`` holds a replica of Rin (four strings of three
10.5 kOhm rppd segments, as drawn) and one C1 bank, each between an AC drive
and a node held at VCM, so that the bank's switch strays sit on a held node
as they do on the virtual ground. Six AC runs at 2 MHz find the code whose
unity-gain frequency f I_R / Im(I_C) lies nearest 1/(2 pi 7.876k 2.1p) =
9.623 MHz, and the bench then runs at that code. Every bench prints the code
it used as trim_code.

.. list-table:: Trim codes found by the benches with the extracted C1 bank (``signoff run`` on commit 66850ca)
   :header-rows: 1

   * - Corner
     - trim_code
     - Replica frequency (MHz)
   * - tt
     - 5
     - 9.739
   * - ss_cold
     - 0
     - 9.687
   * - ss_hot
     - 0
     - 9.511
   * - ff_cold
     - 14
     - 9.523

The extracted bank carries 34 fF more than its schematic at code 6 (coupling
from the virtual ground to the unit plates), so code 6 reads 9.470 MHz at
tt, 1.6 % slow, and the search takes code 5 (1.2 % fast). On the schematic
bank tt takes code 6 at 9.623 MHz.

At ss_cold and ss_hot the slowest code already leaves the time constant
0.7 % fast and 1.2 % slow, which is the end of the trim range that the plan
foresaw.

Bias currents
-------------

``benches/bias_currents.sp`` prints every branch of the bias cell into the
OTAs' own bias diodes, from an operating point. The cascoded mirrors hold
their currents within 1.6 % over the corners (``signoff sim`` at the four
corners).

.. list-table:: Branch currents (uA)
   :header-rows: 1

   * - Corner
     - IB1, IB2
     - IBC1, IBC2
     - OTA1 tail
     - OTA2 tail
   * - tt
     - 20.19
     - 10.10
     - 245.2
     - 240.8
   * - ss_cold
     - 19.98
     - 9.99
     - 223.9
     - 219.5
   * - ss_hot
     - 20.02
     - 10.01
     - 240.1
     - 235.2
   * - ff_cold
     - 20.32
     - 10.16
     - 251.7
     - 247.4

The tails still move by about 6 % around tt, through the OTAs' own tail
mirrors.

Headroom
--------

``benches/headroom.sp`` closes each OTA as an inverting stage of gain 1
loaded like the integrator network, and prints the smallest Vds - Vdsat of
its devices with the outputs at 0.6 V and at 0.6 +- 0.25 V per side. It
probes the devices by their schematic names, so it runs with
``signoff sim --schematic``.

.. list-table:: Smallest Vds - Vdsat (mV) and its device
   :header-rows: 1

   * - Corner
     - OTA1
     - OTA2
   * - tt
     - 93.9 (CMFB tail)
     - 92.9 (CMFB tail)
   * - ss_cold
     - 53.8 (CMFB tail)
     - 48.6 (tail, outputs at full swing)
   * - ss_hot
     - 35.0 (output PMOS, outputs at full swing)
     - 49.2 (output PMOS, outputs at full swing)
   * - ff_cold
     - 132.5 (CMFB tail)
     - 132.2 (CMFB tail)

The margins under 50 mV are listed in ``signoff/pending`` under headroom.
At the 0.33 V differential peak that loop200 records, OTA1's output PMOS
keeps over 100 mV.

DAC1 units, extracted
---------------------

``benches/dac_step.sp`` steps each unit in turn into held virtual grounds and
prints each unit's delay (gate at half supply to half of the current step,
the mean of both sides and both edges) and the current step of each side.
DAC1 is the C-only extraction of the drawn array (``signoff sim`` at the four
corners on commit 3db0167, when ``signoff/ctdsm.toml`` still held the drawn
cells' layout keys).

.. list-table:: DAC1 unit delay (ps) and current step of each side (uA)
   :header-rows: 1

   * - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - 0
     - 180.5
     - 215.8
     - 209.7
     - 158.4
   * - 1
     - 181.5
     - 216.8
     - 210.7
     - 159.4
   * - 2
     - 182.4
     - 217.7
     - 211.6
     - 160.3
   * - 3
     - 183.3
     - 218.5
     - 212.5
     - 161.2
   * - 4
     - 184.2
     - 219.4
     - 213.4
     - 162.1
   * - 5
     - 185.3
     - 220.5
     - 214.4
     - 163.2
   * - 6
     - 185.2
     - 220.2
     - 214.2
     - 163.2
   * - current step
     - 14.115
     - 12.888
     - 12.670
     - 15.795

Every unit side carries the same current step to five digits, because the
extraction has no wire resistance. The delay grows by about 0.9 ps a unit
on the schematic too, so that trend comes from the bench's drive, and the
layout adds about 5.5 ps to every unit at tt.

The redrawn array (``signoff sim`` of dac_step at tt on commit 8aefea0,
2026-12-21) reads 180.5, 181.4, 182.3, 183.2, 184.1, 185.0 and 185.9 ps for
units 0 to 6, with the same 14.115 uA steps. A copy of the deck with the
stepping order reversed (unit 6 first, run with ngspice in a scratch folder
on the same netlists, 200 s of CPU) reads the same delays slot by slot, so
the 0.9 ps a unit belongs to the time at which a unit is stepped, not to the
unit. The mean of both orders is 183.21 to 183.22 ps for every unit of DAC1
and 203.09 to 203.11 ps for every unit of DAC2. On the first drawing that
mean put unit 6 0.8 ps ahead of the other units (Design failures, "DAC1 unit 6
switched early").

Crossed corners
---------------

``make crossed`` runs each block's shortest bench once at the crossings that
the ranges allow, from ``sweeps/crossed.toml``: fast devices hot at 1.08 V
(ff_hot_low, with bcs passives), slow devices cold at 1.32 V (ss_cold_high,
wcs passives), and typical devices against wcs and bcs passives at 1.2 V and
27 C. The drawn core is simulated from its extraction, except in headroom and
bias_currents, which probe devices by their schematic names. The corners of
the specification are not changed by it. The figures below are from the run of
2026-12-20 on commit 3db0167, with ota2_loop, cmfb2, cmp_resolve and
ladder_kick run again on commit 66850ca, after the comparator and OTA2
changed.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Figure
     - Limit
     - ff_hot_low
     - ss_cold_high
     - tt_wcs
     - tt_bcs
   * - ota1_loop ugf (MHz)
     - >= 400
     - 463.8
     - 724.6
     - 620.8
     - 540.1
   * - ota1_loop pm (deg)
     - >= 55
     - 70.5
     - 59.5
     - 63.8
     - 68.3
   * - ota2_loop pm (deg)
     - >= 55
     - 66.7
     - 59.7
     - 61.0
     - 67.3
   * - cmfb1 pm (deg)
     - >= 50
     - 59.6
     - 69.6
     - 68.4
     - 60.3
   * - cmfb2 pm (deg)
     - >= 50
     - 64.8
     - 68.3
     - 68.5
     - 65.0
   * - trim code
     -
     - 13
     - 0
     - 0
     - 13
   * - cmp_resolve (ps)
     - <= 1000
     - 650
     - 572
     - 601
     - 594
   * - DAC1 unit delay, worst (ps)
     - <= 600
     - 171
     - 215
     - 200
     - 173
   * - retime to DAC1 switch (ps)
     - 
     - 196
     - 208
     - 197
     - 195
   * - ladder tap settling (ps)
     -
     - 2459
     - 2622
     - 2409
     - 2286
   * - OTA1 headroom (mV)
     - >= 50 aimed
     - **48.5**
     - 62.4
     - 94.0
     - 93.8
   * - OTA2 headroom (mV)
     - >= 50 aimed
     - 53.6
     - 57.3
     - 92.9
     - 92.8
   * - OTA1 bias line (uA)
     -
     - 20.52
     - 20.15
     - 20.17
     - 20.23

No block stops working at a crossing, and every figure that these benches
give holds its row. loop200 and mod_tt were not run at the crossings, so the
swing, loop_function and power rows are not shown there. The one miss is OTA1's output PMOS at full swing, fast and hot at
1.08 V, which is the same device that stands under headroom in
``signoff/pending``. The trim range reaches its end at ss_cold_high and
tt_wcs (code 0), where the replica sits 0.6 % and 0.1 % fast of its target.

Mismatch
--------

The sweeps run at tt with fixed seeds (sample n draws with seed n) from
``sweeps/mismatch.toml`` by ``make mismatch-cmp``, ``mismatch-dac`` and
``mismatch-loop``. The records below were run on the schematic of every
cell. The configuration now simulates the drawn core (ota1, capbank1, dac1)
from its merged extraction, whose merged fingers carry sqrt(m) times the l
and w mismatch of the fingers as drawn; the sweeps have not been run again
on it.

Comparator offsets. ``benches/cmp_offset.sp`` finds each of the seven
thresholds by bisection, one comparator a clock. The 30 samples below were
run with ``signoff sim signoff/ctdsm.toml cmp_offset --samples 30`` on the
comparator of commit 190aca4, the same bench and seeds that
``make mismatch-cmp`` runs.

.. list-table:: Comparator offsets over 30 samples at tt (mV)
   :header-rows: 1

   * - Comparator
     - Mean
     - Sigma
     - Largest
     - 3 sigma
   * - 0
     - -1.04
     - 5.33
     - 9.3
     - 16.0
   * - 1
     - -0.48
     - 5.21
     - 13.0
     - 15.6
   * - 2
     - +1.24
     - 5.81
     - 15.7
     - 17.4
   * - 3
     - -1.31
     - 4.78
     - 12.4
     - 14.3
   * - 4
     - -0.33
     - 4.75
     - 11.4
     - 14.3
   * - 5
     - +0.36
     - 6.05
     - 14.6
     - 18.2
   * - 6
     - +1.74
     - 7.82
     - 21.2
     - **23.5**
   * - all 210
     -
     - 5.78
     - 21.2
     - 17.3

The seven comparators are the same circuit, so the pooled sigma of 5.78 mV
is the bank's figure, and its 3 sigma of 17.3 mV lies under a quarter of the
75 mV step (18.75 mV). Comparator 6 alone misses that bound. A sigma taken
from 30 values is uncertain by about 13 %, and comparator 0, which mirrors it
on the ladder, reads 5.33 mV, but no run has shown that the difference is
chance, so comparator 6 stands in ``signoff/pending`` under cmp-offset.

A second draw of 30 samples (``signoff sim sweeps/mismatch.toml cmp_offset
--samples 30 --seed 2`` on commit 9bb0cd5, whose source for the bank is the
one that ``benches/int2_zout.sp`` measures on the present int2: 247 Ohm at
-44 deg at 1 GHz) gave the sigmas below, and the 60 samples of both draws
together the last column.

.. list-table:: Comparator offset sigma, second draw and both draws (mV)
   :header-rows: 1

   * - Comparator
     - Mean, seed 2
     - Sigma, seed 2
     - Mean, 60
     - Sigma, 60
     - 3 sigma, 60
   * - 0
     - -2.85
     - 6.60
     - -1.94
     - 6.02
     - 18.1
   * - 1
     - +0.01
     - 5.40
     - -0.24
     - 5.26
     - 15.8
   * - 2
     - +0.30
     - 4.72
     - +0.77
     - 5.27
     - 15.8
   * - 3
     - +1.38
     - 4.60
     - +0.04
     - 4.85
     - 14.5
   * - 4
     - -0.35
     - 5.40
     - -0.34
     - 5.04
     - 15.1
   * - 5
     - -0.98
     - 6.16
     - -0.31
     - 6.09
     - 18.3
   * - 6
     - +1.97
     - 6.63
     - +1.85
     - 7.19
     - **21.6**

The pooled sigma of the second draw is 5.80 mV, as in the first (5.78 mV),
but the outer comparators (0, 5 and 6) read 6.0 to 7.2 mV over 60 samples
against 4.9 to 5.3 mV for the middle ones, so the difference is not chance.

Where it comes from. A gate offset of 10 mV on one device type in every
comparator (nominal tt, ``benches/cmp_offset.sp`` on a copy of the netlist
with a source in series with that gate) moves the thresholds by the factors
below. At the outer thresholds each input pair is unbalanced by 112 mV, so
the device with the higher gate carries most of its branch's current and
refers its own offset to the input by up to 1.8, while the latch's NMOS pair,
after less input gain, refers by 0.94 instead of 0.72.

.. list-table:: Threshold shift per gate offset (nominal tt)
   :header-rows: 1

   * - Device
     - Comparator 0
     - Comparator 3
     - Comparator 6
   * - M1 (INP, 16u/0.6u)
     - 0.43
     - 0.92
     - 1.45
   * - M2 (REFN, 16u/0.6u)
     - 1.78
     - 1.04
     - 0.43
   * - M5 (latch NMOS, 5u/0.4u)
     - 0.96
     - 0.72
     - 0.94
   * - M7 (latch PMOS, 2.5u/0.15u)
     - 0.45
     - 0.33
     - 0.45
   * - M9, M11 (reset)
     - 0.02
     - 0.00
     - 0.00

With the kit's Pelgrom threshold coefficients (3.9 mV um for NMOS, 2.2 mV um
for PMOS) this gives 4.1 mV at comparator 3 and 5.3 mV at comparator 6, of
which the latch NMOS pair makes about half and the input devices a third;
the sampled sigmas are 18 to 37 % higher; the estimate leaves out the kit's
mobility and size terms and the other devices.

Thresholds over the corners. The same bench without mismatch
(``signoff sim signoff/ctdsm.toml cmp_offset --corner tt,ss_cold,ss_hot,ff_cold``
on commit 9bb0cd5) reads each threshold's error as a fixed fraction of the
threshold. The dummy clock driver was sized so that tt reads no error; at
the other corners the error grows in proportion to the threshold, which
points to charge that reaches the signal and the reference inputs
unequally. No run here isolates it.

.. list-table:: Threshold errors without mismatch (mV)
   :header-rows: 1

   * - Corner
     - Comparator 0
     - Comparator 3
     - Comparator 6
     - Threshold gain
   * - tt
     - -0.9
     - +0.1
     - +2.1
     - 1.00
   * - ss_cold
     - +7.5
     - +0.1
     - -6.0
     - 0.97
   * - ss_hot
     - -12.4
     - +0.1
     - +13.6
     - 1.06
   * - ff_cold
     - +16.7
     - +0.1
     - -15.7
     - 0.93

A gain error of the thresholds acts as a change of the quantizer's gain,
which the loop shapes like its quantization error; the rows loop_function
at the four corners carry it, and the model is to carry both the corner
thresholds and the mismatch.

DAC unit errors. ``benches/dac_units.sp`` toggles each unit alone and takes
the step of each side's current. Over 30 samples (``make mismatch-dac``), the
spread of the 14 unit sides within a sample has a mean of 0.132 % for DAC1
(1 um x 40.6 um segments, four to a side) and 0.131 % for DAC2, with a worst
side 0.43 % from its array's mean. The differential unit error, the mean of
a unit's two sides, is therefore about 0.093 % for either DAC. These are the
kit's draws at the drawn segment size that the model is to use.

Modulator over mismatch. ``make mismatch-loop JOBS=5`` ran loop200 over 10
fixed-seed samples at tt on the schematic of every cell, on commit 9bb0cd5
(65 minutes on 5 cores). Every sample found trim code 6. Samples 1 to 3
read the same figures as the three that an earlier, stopped run had given.

.. list-table:: loop200 over mismatch at tt (ten samples)
   :header-rows: 1

   * - Sample
     - int1 peak (V)
     - int2 peak (V)
     - SNDR (dB)
     - Power (mW)
   * - 1
     - 0.345
     - 0.290
     - 50.8
     - 4.13
   * - 2
     - 0.331
     - 0.300
     - 47.8
     - 4.16
   * - 3
     - 0.315
     - 0.286
     - 40.3
     - 4.20
   * - 4
     - 0.323
     - 0.292
     - 49.5
     - 4.15
   * - 5
     - 0.343
     - 0.316
     - 52.5
     - 4.16
   * - 6
     - 0.353
     - 0.350
     - 48.0
     - 4.18
   * - 7
     - 0.347
     - 0.331
     - 53.9
     - 4.16
   * - 8
     - 0.347
     - 0.347
     - 54.2
     - 4.21
   * - 9
     - 0.353
     - 0.341
     - 48.7
     - 4.17
   * - 10
     - 0.353
     - 0.332
     - 51.2
     - 4.17

All ten hold int1_swing (at most 0.354 V against 0.5 V), int2_swing (at
most 0.350 V) and loop_function (at least 40.3 dB against 40 dB). The SNDR
of a 192-clock record spreads by more than 15 dB between records of an
ideal loop, so the spread above is what the reading gives, not a measure of
the mismatch; the lowest sample, 40.3 dB, stands 0.3 dB above the row.
