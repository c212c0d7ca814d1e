Modulator model and calibration
===============================

The model in ``model/`` carries the loop on long records at every corner,
where transistor transients of more than a few hundred clocks do not fit.
Every parameter it uses comes from block simulations on the same netlist,
corner and mismatch sample (``model/blocks.py``), so a model figure is as
good as those simulations and the equations below.

Equations
---------

Time is in clock periods and levels in quantizer units, with the codes at the
odd levels from -7 to 7 and the nominal thresholds at the even ones. Each
integrator has a charge state x and an output w, which follows x through the
OTA's closed-loop pole:

.. code-block:: text

   x1' = (vin - u1 - g w2 - leak1 w1) / rc1
   w1' = wcl1 (x1 - w1)
   x2' = (w1 - ki u2 - leak2 w2) / rc2
   w2' = wcl2 (x2 + kz w1 - kd u2 - w2)

The quantizer reads w2 at each rising edge. DAC unit j carries the
thermometer bit x_j = +-1 with its own current (1 + d_j) and switches at its
own delay after the edge, so u1 and u2 are piecewise constant with a break at
every unit's switching instant. The model steps the loop from break to break
with one matrix exponential each (the input tones are oscillator states), so
it is exact between them, and it takes each integrator's peak at every break.
A test holds it against a fourth-order Runge-Kutta integration of the same
equations with 4000 steps a clock (``tests/test_modulator.py``).

The leak terms carry the OTA's DC gain a through the integrator's noise gain
beta (2.351 for int1, 1.837 for int2). The cubic part of each OTA's
virtual-ground error is applied once a clock, as is the charge that a late
DAC edge leaves under 3 ps rms of clock jitter. The input-referred noise of
int1 (Rin, DAC1, Rg and OTA1 from ``.noise``, flicker included) is added to
the input as one sample a clock with the measured density from 1 kHz up.
ngspice's devices are silent in a transient, so this noise is an estimate
from ``.noise``.

.. list-table:: Model parameters and their block simulations
   :header-rows: 1

   * - Parameter
     - From
   * - d1_j, d2_j
     - each unit's current step into held virtual grounds, every unit its own
       instance and mismatch draw; DAC1 from its extraction
   * - unit delays
     - falling clock edge through the retime cell to half of each unit's
       current step, plus half a clock
   * - rc1, rc2 at each code
     - AC runs of Rin with the C1 bank and of R21 with the C2 bank
   * - a, wcl
     - each OTA's loaded open-loop DC gain, and the frequency where that gain
       crosses the integrator's high-frequency feedback (1 for int1, whose C1
       shorts the output to the virtual ground, and 0.545 for int2, Rz against
       its input resistors)
   * - thresholds
     - the comparator bank on its ladder, at int2's output common mode,
       driven through int2's output impedance
   * - cubic
     - each OTA's DC transfer in its loop's resistive feedback
   * - input scale
     - Rin's current per volt against the mean DAC1 unit, applied to the
       input tones and to the noise

Calibration
-----------

A product is calibrated once, offline, in three captures of D[6:0]:

1. With TRIM at its reset value of 15, a -20 dBFS tone at 1 MHz is captured
   for 131072 clocks. The trim chooser (``model/trim.py``) matches the
   capture's out-of-band spectrum in 16 bands from 4 to 60 MHz against the
   design's own loop at that level (its OTAs at tt), over a grid of RC,
   comparator threshold gain (0.90 to 1.10) and DAC delay (0.49 to 0.64 of a
   clock). Gain, delay and RC trade against each other along a shallow
   valley of the misfit, so RC is taken as the mean over the grid, weighted
   by the misfit and by priors on gain and delay, and the code whose
   capacitance brings RC nearest to nominal is written.
2. With that code, two tones of -10 dBFS each at 3.4 and 3.8 MHz are
   captured. The estimator (``model/estimator.py``) follows the
   frequency-domain mask-based calibration of the outer and inner DACs
   (section IV of that paper). It removes the tones and everything above
   4 MHz from the output and from every unit's bit, filters each unit's bit
   by ETF1 and ETF2 in amplitude and phase, whitens the rows by 1/abs(NTF),
   and solves in the zero-sum subspace of each DAC for d1_j and
   r_j = d2_j - d1_j. Beside these it solves for six more unknowns, b_j,
   the terms NTF X_j in the same zero-sum subspace: a comparator offset moves
   the mean of the quantization error at the codes on either side of it,
   and any function of the code is a sum of its bits, so the quantization
   error holds sum b_j x_j, which a solve without those terms reads as unit
   errors. The loop's RC is read from the same capture: the solve is made
   at RC 0.80 to 1.24 of nominal, the RC where its misfit (-2 log L with a
   white error of unknown power behind the NTF) is least is found by a
   parabola through the three best points, and that reading is mapped to
   int1's RC through the line that ``python3 -m model.rcread`` measures on
   the design's own loop at tt (on commit 6932582, 131 s of CPU:
   reading = 0.0826 + 0.8889 RC1, from model captures at RC1 0.91 to 1.12
   with both banks scaled together from their RCs at tt's trim code, where
   bank 2 sits 1.8 % under bank 1), since the
   trim code can leave RC several percent from nominal (at ss_cold the
   mismatch samples trim to RC1 1.074). The reading lies near the mean of
   the two banks, but the solve needs RC1: DAC2's error reaches the output
   through ETF2, which in the band goes as s RC1. The solve takes both
   integrators at that RC. The command knows nothing else of the loop: the
   OTAs are those at tt and the DAC delay is 0.54 T.
3. The outer table (d1_j) and the inner table (r_j) are written to the
   correction logic ``dsm_cal``, which outputs
   y = v + sum d1_j x_j + H2 (sum r_j x_j), with H2 a fixed-point copy of
   ETF2, so that only NTF E1 is left (Correction logic, below).

The model's rows take the whole sequence at each corner and sample as the
product takes it: the code chosen in step 1 sets rc1 and rc2 of the loop,
the two-tone capture (2^21 clocks) is written in the capture format and read
by the estimator's command with its defaults, which knows nothing of the
corner's loop, and the -6 dBFS tone at 1 MHz is read
before and after the correction over 262144 clocks. The correction is the
logic's own arithmetic: ``model/correction.py`` rounds the tables and
computes every output word as ``rtl/dsm_cal.sv`` does, and the testbench of
the logic compares the two bit for bit.

Recovery sweep
--------------

``make recovery-sweep`` runs the block simulations at the four corners with
three mismatch samples each, then ``python3 -m model.sweep`` on them. For
every capture length, tone pair and offset of the DAC delay it plants each
sample's set on its own units, takes the two-tone capture, estimates it as
the command does with its defaults, and reports the row's own statistic: the
worst of the 14 units over every sample.

The sweep recorded here ran on commit a1b463d (2026-12-23) over the twelve
block runs of ``signoff sim signoff/ctdsm.toml model_blocks --corner C
--samples 3`` for each corner on commit 81e2a96 (the block step of the make
target), as ``python3 -m model.sweep ... -j 6``, with every DAC delay as the
block runs give it and 0.05 T longer; it took 1681 s of CPU. The table gives
the delays as given. With the delays 0.05 T longer, 2^21 clocks at 3.4 and
3.8 MHz read 0.085, also with no sample over 0.1.

.. list-table:: Recovery over the four corners, three samples each
   :header-rows: 1

   * - Capture
     - Tones (MHz)
     - Worst DAC1
     - Worst DAC2
     - Samples over 0.1
   * - 2^20
     - 3.2, 3.6
     - 0.078
     - 0.094
     - 0 of 12
   * - 2^20
     - 3.0, 3.8
     - 0.150
     - 0.106
     - 4 of 12
   * - 2^20
     - 3.4, 3.8
     - 0.101
     - 0.099
     - 1 of 12
   * - 2^21
     - 3.2, 3.6
     - 0.125
     - 0.070
     - 1 of 12
   * - 2^21
     - 3.0, 3.8
     - 0.139
     - 0.066
     - 3 of 12
   * - 2^21
     - 3.4, 3.8
     - 0.095
     - 0.055
     - 0 of 12
   * - 2^22
     - 3.2, 3.6
     - 0.062
     - 0.066
     - 0 of 12
   * - 2^22
     - 3.0, 3.8
     - 0.131
     - 0.085
     - 3 of 12
   * - 2^22
     - 3.4, 3.8
     - 0.082
     - 0.069
     - 0 of 12

The model bench takes 2^21 clocks at 3.4 and 3.8 MHz, the pair at which the
RC reading was measured (``model.rcread``) and the only one with no sample
over 0.1 at both 2^21 and 2^22 clocks and both delays. 2^22 clocks gain
little (0.082), because the floor is the bias at ss_hot (Comparator offsets,
below).

Comparator offsets
------------------

``make offset-sweep`` (``python3 -m model.offsets``) runs the estimator's
command on the loops of the four corners, each with the figures of the table
in Figures at the four corners at its trim code, and with comparator offsets
added to the thresholds: none, two draws of the kit's mismatch on the
quantizer with its ladder and retimer measured on transistors at tt (A: 1.2,
6.2, -0.6, -3.5, 1.5, 6.6, 7.6 mV; B: -10.7, 2.3, -0.6, -7.5, -2.5, 10.5,
7.6 mV for comparators 0 to 6), and 20 random sets of 5.8 mV sigma at tt and
at ss_hot. The model bench's planted sets 1 to 3 go on the units, and each
2^21-clock capture is written in the capture format and read by the
command with its defaults. The run of commit a1b463d (673 s of CPU) gave the
worst unit over its size:

.. list-table:: The command on loops with comparator offsets
   :header-rows: 1

   * - Corner
     - No offsets
     - Draw A
     - Draw B
     - 20 random sets
   * - tt
     - 0.023 to 0.084
     - 0.050 to 0.073
     - 0.021 to 0.078
     - 0.019 to 0.088 (0 of 20 over 0.1)
   * - ss_cold
     - 0.018 to 0.032
     - 0.024 to 0.047
     - 0.040 to 0.065
     -
   * - ss_hot
     - 0.038 to 0.082
     - 0.054 to 0.205 (1 of 3 over)
     - 0.066 to 0.087
     - 0.039 to 0.162 (3 of 20 over)
   * - ff_cold
     - 0.033 to 0.050
     - 0.037 to 0.073
     - 0.025 to 0.059
     -

The RC read from these captures is 0.983 to 0.993 at tt, where the banks sit
at 0.988 and 0.970. Four of 76 cases stay over 0.1, all at ss_hot: a bias
from int1's cubic error and OTA1's lower gain, which the command does not
know (Design failures, where the runs behind it are named). The estimator
row itself, on the mismatch samples, holds at every corner (0.095 at worst,
ss_hot sample 1), and these cases stay listed in ``signoff/pending``.

Correction logic
----------------

The correction adds the inner error through H2 = a0 z^-1 +
(1 - z^-1)(a1 z^-1 + a2 z^-2). The differentiator is explicit, so H2 keeps
the zero that ETF2 has at DC with ideal integrators; a truncated impulse
response of ETF2 loses it and leaves a large in-band error. With OTA1's
finite gain ETF2 is not quite zero at DC (a0 = 0.0084 in the nominal loop),
and a0 carries that part. The coefficients are fitted to ETF2 of the nominal
loop (RC 1, DAC delay 0.54 T, the OTAs at tt, the estimator command's loop
at RC 1) from 20 kHz to 4 MHz: a0 = 0.00841, a1 = 1.58711, a2 = -0.26371,
held in 12 fractional bits as 34, 6501 and -1080. In the sweep below the fit
lies within 0.088 % of that ETF2 from 0.5 to 4 MHz, and a refit without a0
within 24 %; the rounded coefficients stay within 0.5 %
(``tests/test_correction.py``). Against each sample's own ETF2 at the code
it trims to, the fixed H2 is off by 1.7 % at tt, 6.3 to 6.4 % at ff_cold,
7.0 % at ss_cold and 7.0 to 8.3 % at ss_hot in band, and the planted-set
SFDR shows no loss from it (table below).

The word lengths come from the planted-set SFDR through this fixed-point
path. ``make wordlength-sweep`` (``python3 -m model.wordlength``) calibrates
each block run once with its planted set, as the model bench does, and
corrects its -6 dBFS tone through each variant. The run recorded here was
made with the model of commit a1b463d over the twelve block runs of the
recovery sweep above, with ``-j 6``, and took 129 s of CPU.

.. list-table:: Planted-set SFDR over twelve samples (four corners, three
   mismatch samples each)
   :header-rows: 1

   * - Correction
     - Worst (dB)
     - Samples under 78 dB
   * - none
     - 53.0
     - 12
   * - ETF2 exact, floating point
     - 76.5
     - 3
   * - H2 fixed, tables 8 fractional bits
     - 68.1
     - 9
   * - H2 fixed, tables 10 bits
     - 75.4
     - 3
   * - H2 fixed, tables 12 bits (dsm_cal)
     - 76.5
     - 3
   * - H2 fixed, tables 14 bits
     - 76.5
     - 3
   * - H2 fixed, tables 12 bits, coefficients 8 or 10 bits
     - 76.5
     - 3
   * - H2 fixed, tables 12 bits, coefficients 14 bits
     - 76.5
     - 3
   * - H2 fitted to each sample's own loop, 12 bits
     - 76.5
     - 3
   * - H2 refitted without a0, 12 bits
     - 76.5
     - 3

With 12 fractional bits every sample lies within 0.6 dB of the exact ETF2
(ss_cold sample 2, 76.7 against 77.3 dB), and the three samples under 78 dB
are the same three as with exact arithmetic. The worst of them, ss_hot
sample 1, is held there by the comparator thresholds (Design failures). Ten bits cost up to 2.7 dB (ff_cold sample 2, 80.2 dB) and 8 bits
up to 9.2 dB. The coefficients lose nothing at 8 bits, and 12 are kept so
that H2's own rounding stays well under the spread of ETF2 between corners.
H2 refitted without a0 reads within 0.7 dB of H2 with it on every sample, so
the planted-set SFDR, which the spread of ETF2 between corners and the
comparator thresholds limit, does not tell them apart. a0 is kept because it
brings the fit in band from 24 % to 0.09 % at the cost of one small product.
A coefficient register per corner (the sample's own fit) gains nothing over
the fixed H2, so H2 is fixed in the logic. The tables are 12 bits wide with 12 fractional bits, so they hold
errors up to half a unit, which covers a grossly wrong unit (the planted DAC2
fault, one of four segments at a tenth of its length, gives about 12 % by a
hand estimate) as well as the estimator's planted sets (at most
about 8 % for r_j).

Capture files
-------------

The capture format and the estimator's command are given in the README,
under Calibration.

Block simulations
-----------------

The loop model takes every parameter from block simulations run at the same
corner and mismatch sample. The command bench ``model_blocks`` in
``signoff/ctdsm.toml`` runs ``python3 -m model.blocks`` once per corner and
sample. The driver copies each deck of ``benches/model_*.sp`` into the run
folder with the corner's header and the cells' netlist included, runs it in
ngspice on one thread, and writes ``blocks.json`` there. It exits non-zero
when a deck ends with an error, when a figure is missing or not a number,
when a search ends at the edge of its range, or when a figure lies outside the
range that the blocks at the loop's operating point can give (table below),
and it prints every scalar as ``name = number``. A rejected run leaves its
figures in ``blocks.rejected.json`` and no ``blocks.json``. The decks run in order, because later decks take the trim
code, the inputs that balance the static DAC code and int2's output common
mode from earlier ones.

Every current is differential: half of I(P) - I(N), with I the current into
the virtual ground. Every voltage is differential, P minus N.

.. list-table:: Contents of blocks.json
   :header-rows: 1

   * - Key
     - Deck
     - Definition
   * - rc1[16], rc2[16]
     - model_rc
     - Rin C1(code) over 7.876 kOhm 2.1 pF, and R21 C2(code) over 5.5 kOhm
       2.0 pF, for codes 0 to 15, from replicas (rppd as drawn, capbank1 and
       capbank2 with their switches) at 2 MHz into held nodes
   * - trim_code
     - model_rc
     - the code whose rc1 lies nearest 1, which every later deck uses
   * - dac1_unit_ua[7], dac2_unit_ua[7]
     - model_dac
     - current that unit j draws out of the virtual grounds when it alone goes
       from low to high, virtual grounds held at 0.6 V, VREFP 0.9 V and VREFN
       0.3 V through 10 Ohm
   * - rin_ua_per_v
     - model_dac
     - current of the Rin strings into the held virtual grounds per volt at
       dac1's INP and INN
   * - int2_cm_v
     - model_int2
     - int2's output common mode at the operating point of both integrators
       in the resonator loop, both DACs at code +1 with the input that
       balances it, the bias cell feeding both OTAs
   * - ota1_out_cm_v, ota2_out_cm_v, ota1_out_dm_v, ota2_out_dm_v
     - model_ota
     - each OTA's output common mode and output difference at the operating
       point of the AC sweep
   * - ota1_offset_mv, ota2_offset_mv
     - model_ota
     - input difference that the differential hold sets at that operating
       point, the OTA's input offset in the loop's load
   * - ota1_a0, ota2_a0
     - model_ota
     - gain from the OTA's input pins to its output pins at 1 kHz
   * - ota1_gbw_mhz, ota2_gbw_mhz
     - model_ota
     - a0 times the -3 dB frequency
   * - ota1_ugf_mhz, ota2_ugf_mhz
     - model_ota
     - frequency where the gain falls through 1
   * - ota1_p2_mhz, ota2_p2_mhz
     - model_ota
     - second pole of a two-pole fit, A(s) = a0 / ((1 + s/w1)(1 + s/w2)) with
       w1 = 2 pi gbw / a0, that gives the measured phase at the unity-gain
       frequency; it stands for every pole and zero above the first
   * - ota1_vg_poly[2], ota2_vg_poly[2]
     - model_vg
     - c1 and c3 of the virtual-ground error e = c0 + c1 v + c2 v^2 + c3 v^3
       (V, V/V^3) against the output v, fitted over -0.45 to +0.45 V
   * - noise_hz[19], noise_nv[19]
     - model_noise
     - input-referred noise density (nV/rtHz) of the first integrator, 1 kHz
       to 4 MHz at 5 points a decade
   * - noise_check_ratio
     - model_noise
     - method check, an amplifier of known gain and noise, 1 when right
   * - thresholds_mv[7]
     - model_cmp
     - input at which each decision flips, D0 first
   * - dac1_delay_ps[7], dac2_delay_ps[7]
     - model_retime
     - falling clock edge (half supply at CLK) to half of each unit's
       differential current step, the mean of its step up and its step down
   * - cpu_s, deck_cpu_s
     - all
     - CPU seconds of the decks together and of each deck

The OTA decks load each OTA as in its integrator. In model_ota OTA1 has Rin
and DAC1 at code +1, Rg, a C1 bank and 10 fF of wire on each input, and a C1
bank, R21 and 10 fF on each output, every far end held at 0.6 V. OTA2 has R21,
DAC2 at code +1, Rz with a C2 bank and 15 fF on each input, and Rz with a C2
bank, Rg, the comparator bank in reset and 40 fF on each output. The
operating point is held in its differential mode only: a transconductance of
0.1 mS from each OTA's output difference back into its inputs, with the sign
of the integrator's feedback, held each output difference within 1.6 mV
over the twelve samples of the four corners and lets the inputs take the
OTA's offset, while the OTA's own CMFB sets the common mode as in the
loop. The hold senses without loading the outputs and only moves the input
voltages, so the ratio of output to input voltage at the OTA's pins, which
the figures are read from, is the OTA's under its load. The deck runs
without KLU and without a .nodeset (Design failures, "Block simulations of
the OTAs off the loop's operating point at ss_cold").
In model_vg each OTA is an inverting stage of gain 1 with the
loop's resistors (Rin in and a Rin replica back for OTA1 with R21 as load, R21
in and an R21 replica back for OTA2 with Rg as load), swept from -0.6 to
+0.6 V, in two halves that each start from the balanced point, 0 to +0.6 V
and -0.02 to -0.6 V.

model_noise holds int1 as in the loop with R21 on its outputs, and 1 MH beside
each C1 bank for the operating point. Only VINP is driven, because ngspice
refers the output noise to the named source at unit amplitude, which is then
the differential input. It runs without KLU, which breaks .noise.

model_cmp drives the whole bank from one node through int2's output impedance
(350 Ohm with 0.45 pF, from int2_zout), at int2_cm_v, and clocks it through a
copy of the retime cell's comparator clock buffer. Each transient tests
comparator k in clock k + 1, and seven halvings of 96 mV leave a bin of
0.75 mV, so the reported centre lies within 0.375 mV of the threshold. The
window is centred on 0.95 of each tap voltage, less 0.38 % for each mV that
int2_cm_v lies above 0.6 V, which is how far the bank's thresholds move with
the common mode at tt; it covers the corners' scaling of 0.93 to 1.06 and
some five sigma of a comparator's offset.
One node is needed because the
comparators that decide firmly kick the input of the one at its threshold:
seven comparators on seven nodes of scaled impedance read the outer
thresholds 9 mV smaller.

model_retime drives both DACs, with 8 fF on each drive line, from the retime
cell, whose latch data come through 1 kOhm with 8 fF of wire. Unit j steps
high alone in clock j + 1 and low alone in clock 14 - j, and the first edge
after the operating point is left unused, because it runs 8 ps late. The
delay grows by about 0.8 ps with every clock of the run whichever unit steps
in it, and each unit's delay is the mean of its two steps, which lie 7.5
clocks apart on average for every unit. It runs at reltol 3e-4 with steps up
to 100 ps.

.. list-table:: Ranges outside which the driver rejects a run
   :header-rows: 1

   * - Figure
     - Accepted
   * - ota1_out_cm_v, ota2_out_cm_v, int2_cm_v
     - 0.5 to 0.7 V
   * - ota1_out_dm_v, ota2_out_dm_v
     - within 20 mV of 0
   * - ota1_offset_mv, ota2_offset_mv
     - within 30 mV of 0
   * - ota1_a0, ota2_a0
     - 20 to 10000
   * - gbw_mhz, ugf_mhz of both OTAs
     - 50 to 5000 MHz
   * - noise_check_ratio
     - 0.95 to 1.05
   * - thresholds_mv[k]
     - within 40 mV of the tap, 75 (k - 3) mV
   * - dac1_delay_ps, dac2_delay_ps
     - each unit within 200 ps of its DAC's median, which a missed crossing
       leaves and no unit of the array can reach

A unit current is not range-checked. A unit that carries more or less than
the others is a circuit for the model to carry and the estimator to find,
as the planted DAC2 fault is.

Checks
~~~~~~

These were run once at tt on 2026-12-21, each deck on its own, with the
decks of commit 3d3f915 or the variants named below. The fine retime run is
what ``python3 -m model.blocks --checks`` adds.

.. list-table:: Checks of the cheaper methods at tt
   :header-rows: 1

   * - Check
     - Result
   * - model_retime at reltol 3e-4 and 100 ps against reltol 1e-4 and 20 ps
     - every delay 0.5 to 1.2 ps later
   * - model_retime at reltol 1e-4 and 2 ps (``--checks``, 433 s of CPU)
     - every delay 0.0 to 1.3 ps later at reltol 3e-4 and 100 ps
   * - model_retime in reverse order
     - unit 0 355.8 ps forward and 360.7 ps reversed, unit 6 360.6 and
       355.4 ps; the mean of both orders spreads by 0.9 ps over the units of
       DAC1 and 0.35 ps over those of DAC2
   * - model_cmp with the kit inverter as clock driver, input common mode
       0.6 V, against cmp_offset (offsets -0.88 0.49 0.68 0.10 -0.49 -0.10
       2.05 mV, ``signoff sim`` at tt on 2026-12-21)
     - offsets -0.25 1.25 0.75 0.25 -0.75 -0.75 1.25 mV, within 0.8 mV,
       at a 0.5 mV bin; cost 18 s a run against 27 s
   * - model_cmp with the loop's clock buffer at 0.6 V
     - every threshold reads smaller than on the kit inverter, about 2 %
       (first halving only)

The bank on its own clock buffer at int2's output common mode reads 5.2 %
smaller than its ladder at tt. Of that, about 3.6 % comes from the common mode
(0.38 % a mV, 9.6 mV above 0.6 V), and the rest from the faster clock edge.

OTA1's a0 of 175 is its gain into R21 on a held node. ota1_loop reads 274 at
10 kHz in the modulator because there int2's virtual ground follows OTA1's
output at low frequencies (OTA2's gain falls short of int2's integrator gain),
so R21 hardly loads it. Without R21 model_ota reads 271.

Four corners with mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ctdsm.toml model_blocks --corner
tt,ss_cold,ss_hot,ff_cold --samples 3 -j 3`` on commit 195e3d8 (2026-12-21),
with the differential hold of model_ota, the wider comparator search and the
split virtual-ground sweep, ran all twelve runs to the end and through the
range check. The table gives the smallest and largest figure over the three
samples. These runs used the development machine's faster build of ngspice
45, which gave loop200 the same figures as the stock build does in CI
(Simulator tolerance); they took 38 to 60 s of CPU each on it. On the stock
build the decks took 115 s at tt without mismatch (``signoff sim ... model
--corner tt --samples 0`` on commit 1db8d4e), and the whole model bench,
estimator included, 190 s. In the CI run of commit a5491a3, which ran
slower throughout than the runs before it (README, Results), a model run
took 232 to 333 s, of which the loop model with the estimator's command took
28 to 42 s.

.. list-table:: Block figures over three mismatch samples
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trim_code
     - 5
     - 0
     - 0
     - 13
   * - ota1_a0
     - 177.3 to 178.2
     - 180.7 to 181.0
     - 135.6 to 136.1
     - 225.7 to 226.9
   * - ota1_ugf_mhz
     - 433 to 442
     - 486 to 499
     - 370 to 377
     - 494 to 506
   * - ota2_a0
     - 236.8 to 239.0
     - 232.6 to 233.9
     - 184.8 to 186.0
     - 294.9 to 297.7
   * - ota2_ugf_mhz
     - 627 to 645
     - 670 to 692
     - 542 to 555
     - 708 to 733
   * - ota1_offset_mv, ota2_offset_mv
     - -0.18 to 1.00, -0.31 to 1.07
     - -0.40 to 0.87, -0.13 to 0.53
     - -0.15 to 0.98, -0.29 to 1.17
     - -0.25 to 0.97, -0.27 to 0.92
   * - int2_cm_v
     - 0.609 to 0.620
     - 0.615 to 0.626
     - 0.612 to 0.623
     - 0.606 to 0.618
   * - thresholds_mv, comparators 0 and 6
     - -216.1 to -205.2, 212.8 to 215.7
     - -197.7 to -186.5, 192.6 to 200.7
     - -225.4 to -210.0, 219.6 to 225.4
     - -199.4 to -191.6, 197.2 to 200.9
   * - dac1_delay_ps, every unit
     - 355 to 361
     - 507 to 518
     - 494 to 503
     - 272 to 277
   * - dac2_delay_ps, every unit
     - 378 to 385
     - 535 to 547
     - 520 to 531
     - 292 to 297

The sections below keep the earlier block runs, some of which the first
holds rejected.

Figures at the four corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/ctdsm.toml model_blocks --corner C`` for each corner,
without mismatch, on the decks and driver of commit db3d1bb, 2026-12-21, with
the extracted ota1, capbank1 and dac1. The extraction of dac1 in these runs
was that of the first drawing (the build folder predated the redrawn array),
which shows as unit 6 of DAC1 switching about 0.8 ps early. Every run passed
the range check. At
tt and ss_hot the figures are those of commit 3d3f915 within 0.2 mV for the
thresholds and 0.5 ps for the delays, and the OTA figures are unchanged. At
ss_cold and ff_cold the OTA figures replace those of the runs whose
operating point came from the transient op (Design failures). The .nodeset
that model_ota gained afterwards (commit 2891671) changes only where its DC
search starts.

The same command on commit f72094f with the redrawn DAC1 gave the same
thresholds to 0.01 mV at tt, ss_cold and ff_cold, the same OTA figures within
0.1 %, DAC1 delays of 358.68 to 358.88 ps at tt (513.84 to 514.50 ps at
ss_cold, 273.97 to 274.26 ps at ff_cold) with unit 6 no longer early, and
DAC2 delays within 0.4 ps of the table. At ss_hot model_vg failed there, its
DC search ending in a failed transient op, so the deck stopped with an
error and no figures. That run and the ones below show that the DC searches
of model_ota and model_vg at the slow corners are not yet robust.

.. list-table:: Figures at the four corners
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - trim_code
     - 5
     - 0
     - 0
     - 14
   * - rc1, rc2 at the trim code
     - 0.9881, 0.9700
     - 0.9934, 0.9844
     - 1.0118, 1.0023
     - 1.0104, 0.9987
   * - rin_ua_per_v
     - 63.49
     - 58.15
     - 57.13
     - 70.97
   * - dac1_unit_ua, dac2_unit_ua (each unit)
     - 14.115, 12.898
     - 12.888, 11.780
     - 12.670, 11.580
     - 15.795, 14.433
   * - int2_cm_v
     - 0.6096
     - 0.6148
     - 0.6128
     - 0.6069
   * - ota1_out_cm_v, ota2_out_cm_v
     - 0.6149, 0.6098
     - 0.6262, 0.6149
     - 0.6203, 0.6130
     - 0.6100, 0.6071
   * - ota1_a0, ota1_gbw_mhz, ota1_ugf_mhz, ota1_p2_mhz
     - 175.5, 624, 442, 398
     - 176.4, 623, 501, 470
     - 133.3, 486, 377, 397
     - 224.6, 799, 500, 376
   * - ota2_a0, ota2_gbw_mhz, ota2_ugf_mhz, ota2_p2_mhz
     - 236.5, 427, 639, 642
     - 230.4, 411, 685, 615
     - 183.6, 336, 552, 638
     - 295.5, 541, 722, 661
   * - ota1_vg_poly
     - 7.05e-03, 8.6e-04
     - 6.74e-03, 1.4e-03
     - 9.16e-03, 2.2e-03
     - 5.56e-03, 5.7e-04
   * - ota2_vg_poly
     - 5.78e-03, 6.6e-04
     - 5.61e-03, 1.0e-03
     - 7.32e-03, 1.5e-03
     - 4.70e-03, 4.4e-04
   * - noise_nv at 1 kHz, 1 MHz, 3.98 MHz
     - 715, 35.3, 29.6
     - 651, 32.9, 27.8
     - 857, 41.5, 34.4
     - 597, 30.1, 25.6
   * - thresholds_mv
     - -213.38 -141.38 -70.12 0.38 70.88 141.38 214.12
     - -196.88 -130.12 -64.88 0.38 64.88 130.88 198.38
     - -220.88 -146.62 -73.12 0.38 73.12 147.38 221.62
     - -198.38 -130.88 -64.88 0.38 65.62 131.62 199.12
   * - dac1_delay_ps
     - 358.31 358.69 358.44 358.68 358.90 358.91 357.88
     - 513.03 513.38 513.47 513.67 513.70 513.69 512.63
     - 498.72 499.24 499.38 499.08 499.23 499.68 498.59
     - 273.72 274.22 274.11 274.01 274.10 274.22 273.31
   * - dac2_delay_ps
     - 382.32 382.38 382.15 382.34 382.59 382.32 382.28
     - 542.22 542.19 542.30 542.52 542.50 542.32 542.19
     - 526.79 527.11 527.05 526.82 527.06 527.25 527.24
     - 294.60 294.65 294.76 294.69 294.76 294.88 294.72

Without mismatch every unit of a DAC carries the same current to five digits,
because the extraction has no wire resistance.

The figures agree with the transistor benches where these measure the same
thing. OTA1's unity-gain frequency in ota1_loop runs 1.27 to 1.36 times
ota1_ugf_mhz at every corner (563, 682, 484 and 654 MHz in the order of the
table, ctdsm README, section Results). A ratio that holds at every corner most
likely comes from the load, which is C1 in series with the virtual ground in
the loop and a C1 bank to a held node here. OTA1's output stays within 27 mV
of VCM. Against tt the span of the thresholds reads 7.5 % smaller at ss_cold, 3.5 % larger at
ss_hot and 7.0 % smaller at ff_cold, where cmp_offset at a 0.6 V common mode
reads 3 % smaller, 6 % larger and 7 % smaller. At ss_cold int2_cm_v lies
5.2 mV further above 0.6 V than at tt, and the bank reads about 0.38 % smaller
a mV of common mode. dac_units, dac_step and ota1_noise were not run at the
corners for this comparison.

.. list-table:: CPU seconds of each deck (same runs)
   :header-rows: 1

   * - Deck
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - model_rc
     - 2.1
     - 2.9
     - 2.2
     - 88.0
   * - model_dac
     - 1.0
     - 1.0
     - 1.0
     - 1.1
   * - model_int2
     - 11.8
     - 13.3
     - 11.7
     - 11.1
   * - model_ota
     - 52.1
     - 54.8
     - 53.5
     - 54.7
   * - model_vg
     - 6.7
     - 10.4
     - 1.7
     - 6.6
   * - model_noise
     - 18.2
     - 16.0
     - 14.9
     - 15.1
   * - model_cmp
     - 133.2
     - 129.9
     - 123.4
     - 127.0
   * - model_retime
     - 80.1
     - 81.9
     - 76.8
     - 79.1
   * - all
     - 305.2
     - 310.3
     - 285.3
     - 382.7

The runs shared 8 cores with other work at a load of 10 to 12, which makes
CPU times some 30 % longer than on a quiet machine (the decks of commit 3d3f915
took 213 s at tt on a quieter machine, and 281 s for mismatch sample 1 at tt
under load). The decks take
about 300 s at every corner, over the 200 s aimed for. Six halvings instead
of seven saved one comparator transient of about 20 s (since commit 195e3d8
the search takes seven again, over a window twice as wide), and the retime deck
steps each unit up and down in one run of 14 clocks at the cost of the two
runs of 7 clocks it replaces. model_ota takes 52 to 55 s without KLU against
16 to 25 s with it, because its DC search ends in source stepping. At ff_cold
model_rc takes 88 s, because its DC search with KLU falls back on the
transient op in 8 of its 17 searches. That deck holds no inductor, and the
trim code it finds there, 14, is the one the transistor benches find. A comparator search at reltol 1e-3 took 88 s against 133 s but read
every threshold up to 1.5 mV closer to zero (tt), so reltol stays at 3e-4.

Mismatch samples
~~~~~~~~~~~~~~~~

``signoff sim signoff/ctdsm.toml model_blocks --corner tt --samples 3 -j 1``
on commit 3d3f915, 2026-12-21, ran all three samples (seeds 1 to 3) to the
end in 226 to 273 s of CPU each, with the machine shared. Every sample kept
trim code 5.

.. list-table:: Figures of the mismatch samples at tt
   :header-rows: 1

   * - Figure
     - Seed 1
     - Seed 2
     - Seed 3
   * - thresholds_mv
     - -215.06 -143.44 -68.81 -5.44 68.44 137.81 213.19
     - -218.44 -144.19 -71.81 0.19 79.69 147.56 229.31
     - -219.56 -142.69 -70.31 3.19 72.94 155.06 227.44
   * - dac1_unit_ua, smallest to largest
     - 14.083 to 14.104
     - 14.084 to 14.119
     - 14.083 to 14.108
   * - dac1_delay_ps, smallest to largest
     - 356.3 to 363.6
     - 356.1 to 360.2
     - 355.3 to 361.3
   * - int2_cm_v
     - 0.6102
     - 0.6019
     - 0.6039

``signoff sim signoff/ctdsm.toml model_blocks --corner ss_cold --samples 3 -j 3``
on commit 2891671, 2026-12-21, with the extraction of the first DAC1
drawing, ran all three samples to the end and through the range check in 300 to 309 s of CPU each (model_cmp 127 to 129 s,
model_retime 77 to 80 s, model_ota 58 to 63 s), with the machine shared.
Every sample kept trim code 0. Before the fix of model_ota the same sample 1
had read OTA1 as a gain of 5.87. With the redrawn DAC1 (commit f72094f) the
kit draws other values for every sample, because the device list changed,
and all three samples were rejected: sample 1 because model_ota's DC
search again ended in the transient op (OTA1's outputs 0.85 V apart), and
samples 2 and 3 because comparator 0 lay beyond the 24 mV that the search
covers about 0.95 of its tap, at int2_cm_v 0.622 and 0.626 V.

.. list-table:: Figures of the mismatch samples at ss_cold
   :header-rows: 1

   * - Figure
     - Seed 1
     - Seed 2
     - Seed 3
   * - ota1_a0, ota1_ugf_mhz
     - 176.5, 494
     - 177.1, 500
     - 175.9, 511
   * - ota2_a0, ota2_ugf_mhz
     - 231.6, 676
     - 228.6, 691
     - 228.5, 687
   * - thresholds_mv
     - -196.88 -130.12 -62.62 -5.62 61.12 128.62 199.88
     - -203.62 -130.88 -66.38 -2.62 72.38 139.12 214.88
     - -203.62 -131.62 -64.88 2.62 70.88 143.62 209.62
   * - dac1_unit_ua, smallest to largest
     - 12.859 to 12.879
     - 12.861 to 12.893
     - 12.859 to 12.882
   * - dac1_delay_ps, smallest to largest
     - 510.1 to 517.8
     - 509.7 to 513.3
     - 509.6 to 522.0
   * - dac2_delay_ps, smallest to largest
     - 537.2 to 547.9
     - 533.4 to 542.5
     - 541.6 to 546.2
   * - int2_cm_v
     - 0.6154
     - 0.6068
     - 0.6096
