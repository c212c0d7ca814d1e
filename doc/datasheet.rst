ctdsm datasheet
===============

ctdsm is a second-order continuous-time delta-sigma modulator for the
baseband of a wideband receiver, built on the 1.2 V sg13_lv devices of IHP
SG13G2. It samples at 128 MHz and converts a 4 MHz band (OSR 16) through a
3-bit flash quantizer. Both DACs are non-return-to-zero rppd resistor arrays
driven by the same seven thermometer bits, in a fixed order and with no
element matching, so the loop carries no extra delay. Their unit errors are
estimated offline from a band-edge two-tone capture and corrected in logic
(``dsm_cal``), which applies one table for each DAC and passes the inner
DAC's table through a fixed-point copy of its error transfer function.

Block diagram
-------------

::

               Rin          int1                 R21        int2                    quant             retime
   VINP/VINN --/\/\--+--[ OTA1, C1 bank ]--+-----/\/\--+--[ OTA2, Rz + C2 bank ]--+--> 7 StrongARM --> 7 DFF on --> D[6:0] --> dsm_cal --> y
                     |                     |           |                          |    on a ladder      CLK fall      |
                     +<-- DAC1, 7 units <--|-----------|--------------------------|-----------------------------------+
                     +<-- Rg, resonator <--|-----------|--------------------------+                                   |
                                                       +<-- DAC2, 7 units <-------------------------------------------+

The first integrator is active-RC around a two-stage Miller-compensated fully
differential OTA with resistive-sense common-mode feedback. The second
integrator's feedback is Rz in series with C2, so DAC2 also reaches the
quantizer directly and compensates the half-clock excess loop delay. The
comparators decide on the rising clock edge and the decisions are retimed on
the falling edge, so both DACs switch half a clock after sampling. A 4-bit
code trims C1 and C2 together against the RC spread of the process.

Ports
-----

.. list-table:: Analog macro
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - VINP, VINN
     - analog in
     - differential input, common mode 0.6 V; 0 dBFS is 0.8 V peak
       differential
   * - VREFP, VREFN
     - analog in
     - 0.9 V and 0.3 V
   * - VCM
     - analog in
     - 0.6 V
   * - IBIAS
     - analog in
     - 20 uA into the pin
   * - CLK
     - in
     - 128 MHz, 50 % +- 5 % duty
   * - TRIM0 to TRIM3
     - in
     - RC trim code, static; C = Cnom (0.82 + 0.03 TRIM), from dsm_cal's
       TRIM register
   * - D0 to D6
     - out
     - thermometer decisions, D0 the lowest threshold, valid from 1 ns after
       the falling clock edge to the next falling edge

.. list-table:: Correction logic dsm_cal
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk
     - in
     - the modulator's CLK
   * - reset_n
     - in
     - asynchronous reset, active low
   * - d[6:0]
     - in
     - D0 to D6, taken on the rising edge
   * - write, address[4:0], write_data[15:0]
     - in
     - register port, written on the rising edge while write is high
   * - read_data[15:0]
     - out
     - the register at address, one clock later
   * - trim[3:0]
     - out
     - the TRIM register, to TRIM0 to TRIM3
   * - y[17:0]
     - out
     - corrected output, two's complement in units of one DAC unit with 12
       fractional bits (0 dBFS is 7 units peak), two rising edges after the
       edge that takes its code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V (1.2 V typical)
   * - Temperature
     - -20 to 85 C
   * - Clock
     - 128 MHz, 45 to 55 % duty
   * - Signal band
     - 4 MHz
   * - Input
     - up to -6 dBFS for the rows below (0.4 V peak differential)

The corners of the rows are tt (1.2 V, 27 C), ss_cold (1.08 V, -20 C,
worst-case resistors and capacitors), ss_hot (1.08 V, 85 C, worst case) and
ff_cold (1.32 V, -20 C, best case).

Performance
-----------

Each figure names its source: the transistor netlist with the drawn first
integrator core extracted (ota1, capbank1 and dac1 from their C-only
extraction, every other cell from its schematic with estimated wire loads),
the loop model, or the logic. The transistor, rtl and flow figures come from
``.ci/run`` on a clean clone of commit a5491a3 (2026-12-22); the same
figures came out of the CI run of commit 9ca3f56. The model figures come
from ``python3 -m model.bench --blocks`` on commit a1b463d over the twelve
block runs of ``signoff sim signoff/ctdsm.toml model_blocks --corner C
--samples 3`` on commit 81e2a96 (2026-12-23), on which the model of that
commit reads the model figures of that CI run, with the estimator's command
run as the product is calibrated. They are the worst of three mismatch
samples at each corner, with the correction through the logic's own
fixed-point arithmetic. The CI run of commit 580a5a1 (2026-12-23, green)
gave the same model figures at every corner and sample and the same worst
figure of every row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - Source
   * - OTA1 unity-gain frequency in its loop (MHz)
     - >= 400
     - 553
     - 668
     - 474
     - 643
     - extracted core
   * - OTA1 phase margin (deg)
     - >= 55
     - 68.3
     - 62.0
     - 69.7
     - 67.0
     - extracted core
   * - OTA1 DC gain (dB, stretch)
     - >= 50
     - 48.8
     - 48.2
     - 46.2
     - 51.0
     - extracted core
   * - OTA2 phase margin (deg)
     - >= 55
     - 65.0
     - 61.8
     - 66.4
     - 64.0
     - schematic, extracted int1 as source
   * - CMFB1 phase margin (deg)
     - >= 50
     - 64.1
     - 70.2
     - 68.5
     - 59.4
     - extracted core
   * - CMFB2 phase margin (deg)
     - >= 50
     - 67.8
     - 70.5
     - 72.5
     - 62.9
     - schematic
   * - int1 peak differential output, 200 clocks, -6 dBFS at 2 MHz (V)
     - <= 0.5
     - 0.332
     - 0.341
     - 0.325
     - 0.320
     - extracted core in the modulator
   * - int2 peak differential output, same run (V)
     - <= 0.5
     - 0.301
     - 0.325
     - 0.316
     - 0.294
     - extracted core in the modulator
   * - Loop function, same run, sine fit (dB)
     - >= 40
     - 66.1
     - 62.5
     - 59.9
     - 64.5
     - extracted core in the modulator; one 192-clock record, and the
       reading spreads by more than 15 dB between records
   * - Power of the analog macro at 1.2 V, 27 C (mW)
     - <= 8
     - 4.17
     -
     -
     -
     - extracted core in the modulator
   * - SNDR on transistors, 512 clocks, -6 dBFS at 1 MHz (dB)
     - >= 56
     - 61.8
     -
     -
     -
     - extracted core in the modulator
   * - SNDR in 4 MHz, -6 dBFS at 1 MHz (dB)
     - >= 56
     - 63.0
     - 62.9
     - 62.0
     - 63.4
     - model
   * - SFDR after calibration, same tone (dB)
     - >= 70
     - 80.8
     - 79.0
     - 77.0
     - 82.9
     - model
   * - SFDR after calibration, stretch (dB)
     - >= 78
     - 80.8
     - 79.0
     - 77.0 (missed)
     - 82.9
     - model
   * - SFDR before calibration, reported (dB)
     -
     - 70.0
     - 71.2
     - 70.2
     - 70.7
     - model
   * - Estimator, worst recovered unit error over its known size
     - <= 0.1
     - 0.063
     - 0.064
     - 0.095
     - 0.045
     - model
   * - SFDR after calibration with a planted set of unit errors (dB)
     - >= 70
     - 77.3
     - 76.7
     - 76.5
     - 79.8
     - model
   * - Same, stretch (dB)
     - >= 78
     - 77.3 (missed)
     - 76.7 (missed)
     - 76.5 (missed)
     - 79.8
     - model
   * - SFDR before calibration at tt (dB)
     - >= 65
     - 70.0
     -
     -
     -
     - model
   * - Model against transistors on int1's peak swing (%)
     - <= 10
     - 5.67
     - 4.43
     - 6.61
     - 9.02
     - model and extracted core in the modulator
   * - Testbench failures against the model's vectors
     - 0
     - 0
     -
     -
     -
     - logic, RTL in Icarus
   * - Unknown outputs after reset
     - 0
     - 0
     -
     -
     -
     - logic, RTL in Icarus
   * - Routing and DRC violations after the flow
     - 0
     - 0
     -
     -
     -
     - logic, stock OpenROAD flow
   * - Worst setup slack, slow and fast corner, 5 % derate (ns)
     - >= 0
     - 0.115
     -
     -
     -
     - logic, stock OpenROAD flow
   * - Worst hold slack, slow and fast corner, 5 % derate (ns)
     - >= 0
     - 0.105
     -
     -
     -
     - logic, stock OpenROAD flow

The rows of the specification are the OTA1 unity-gain frequency and phase
margin, both CMFB phase margins, both integrator swings, the SNDR and the
calibrated SFDR in the model, the power and the agreement of model and
transistors. The others are the project's own. The OTA2 and CMFB2 rows use
the second integrator's schematic, since only the first integrator core is
drawn. The model's SNDR counts thermal noise as an estimate from ``.noise``,
because ngspice's devices are silent in a transient.

Open items
----------

These rows and findings are not met and stand in ``signoff/pending`` with
their best figures:

- Both stretch rows of the calibrated SFDR at ss_hot sample 1 (77.0 and
  76.5 dB), and the planted-set stretch row at tt and ss_cold. The largest
  spur there is the tone's 4th harmonic, which the comparator thresholds put
  at 4 MHz, and no DAC table removes it.
- OTA1's DC gain (stretch), 46.2 to 51.0 dB against 50 dB.
- OTA1's output headroom at ss_hot (35 mV of Vds - Vdsat against 50 mV) and
  the outer comparators' offset (7.2 mV of sigma for comparator 6, 3 sigma
  over a quarter step).
- Both CMFB loops are only conditionally stable. Their phase margins above
  are read at the upper crossing, and the loop gain passes 180 degrees at 9
  to 20 MHz with 15 to 23 dB of gain.
- In the configuration of the drawn core alone (``signoff/int1.toml``), the
  OTA1 unity-gain row stays open, because OTA1's loop load (int2 and the
  bias cell) is not drawn there. The row above is met in the modulator's
  configuration.
- The trim chooser's test keeps one listed miss (RC 0.80 with a threshold
  gain of 1.06 chooses two codes high).
- With some comparator offsets at ss_hot the estimator's command misreads
  DAC1's top unit (0.205 of its size for draw A with planted set 3 in
  ``make offset-sweep`` on commit a1b463d, and 3 of 20 random offset sets over 0.1), a bias
  from int1's cubic error and OTA1's lower gain, which the command does not
  know. Every case of that sweep at tt, ss_cold and ff_cold meets 0.1.
- The estimator's round-trip test keeps one listed miss: on a loop whose
  OTAs have more gain than the design's, with tones at 3.2 and 3.6 MHz, the
  command reads DAC1 unit 6 0.101 of its size off (``make test`` on commit
  451fd49).

Curves
------

.. figure:: datasheet_spectrum.png

   Output spectrum of the model at tt, -6 dBFS at 1 MHz, before and after
   calibration.

.. figure:: datasheet_sndr_level.png

   SNDR and SFDR of the model at tt against input level, after calibration.

The SNDR peaks at 67.0 dB at -1 dBFS and falls by 11 dB at 0 dBFS, where
the quantizer overloads. Below about -65 dBFS it falls under the straight
line. A separate run of the model of commit bdbfc49 on the same block run
(three noise seeds of 2^16 clocks at each level, tables empty) read -18 to
-25 dB at -80 dBFS, about 6 dB under the line through the -60 dBFS point,
and about 2 dB under it with both OTA gains a hundred times larger, so the
OTAs' finite gain leaves the loop a small dead zone there.

.. figure:: datasheet_ota1_loop.png

   OTA1's loop gain at tt, extracted core with its loop load.

.. figure:: int1_layout.png

   The drawn first integrator core: ota1, capbank1 and dac1.

``make datasheet-plots`` makes the three curves from its own runs, a
``signoff sim`` of the model's block simulations (mismatch sample 1, whose
figures match the model row's sample 1 at tt) and of ota1_loop at tt, and
``make layout-png`` makes the layout picture. The pictures here came from
that target on commit a1b463d (2026-12-23), which took 154 s of CPU (127 s
of block simulations); it redrew the spectrum and the SNDR curve with the
estimator's command of that commit and left the other pictures unchanged
byte for byte.

Calibration
-----------

A product is calibrated once, offline, from captures of D[6:0] read through
the correction logic's input or from D0 to D6 directly.

1. After reset, TRIM reads 15. A -20 dBFS tone at 1 MHz is captured for
   131072 clocks, and the trim chooser (``model/trim.py``) gives the code
   whose capacitance brings RC nearest to nominal. The code is written to
   TRIM.
2. Two tones of -10 dBFS each at 3.4 and 3.8 MHz are captured for 2^21
   clocks. ``python3 -m model.estimator CAPTURE --out FOLDER`` writes the
   outer table (d1_j) and the inner table (r_j = d2_j - d1_j) in units of one
   DAC unit (capture format and options in the README). It needs nothing of
   the chip but the capture: it reads int1's RC from the capture, since
   the trim code can leave RC several percent from nominal, and solves for
   the comparator offsets' share of the quantization error beside the unit
   errors.
3. Each table entry is rounded to 12 fractional bits and written to its
   register. The output then reads y = v + E1 + H2(Er), with
   E1 = sum x_j d1_j, Er = sum x_j r_j, x_j = +-1 the unit's bit and v their
   sum.

An output word combines old and new table entries for three clocks after a
write, so the tables are written while the output is not in use.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Width
     - Reset
     - Description
   * - 0 to 6
     - OUTER0 to OUTER6
     - 12, signed
     - 0
     - d1_j of DAC1 unit j, 2^-12 of a unit a step (range +-0.5 unit)
   * - 8 to 14
     - INNER0 to INNER6
     - 12, signed
     - 0
     - r_j = d2_j - d1_j of unit j, same format
   * - 15
     - TRIM
     - 4
     - 15
     - RC trim code, driven on trim[3:0]

Writes take write_data[11:0] for the tables and write_data[3:0] for TRIM.
A table entry reads back sign-extended to 16 bits. Addresses 7 and 16 to 31
read 0 and ignore writes.

Correction logic
----------------

dsm_cal registers the decisions on the rising edge, forms v, E1 and Er in the
next clock, and adds H2(Er) = a0 Er[n-1] + a1 (Er[n-1] - Er[n-2]) +
a2 (Er[n-2] - Er[n-3]) with a0, a1 and a2 fixed at 34, 6501 and -1080 in
12 fractional bits, rounded half up to 12 bits. H2 reads only past codes, so
it is summed as 6535 Er[n-1] - 7581 Er[n-2] + 1080 Er[n-3], and the last two
products are registered a clock ahead from the delay line. The coefficients are fitted to ETF2
of the nominal loop, and the word lengths were chosen from the model's
planted-set SFDR (Modulator model and calibration, Correction logic).
``model/correction.py`` computes the same words, and the testbench compares
them bit for bit.

Implementation
--------------

``make flow`` (``flow/run.sh``) takes dsm_cal through the stock
OpenROAD-flow-scripts flow on ihp-sg13g2 at 128 MHz, with the slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and then times
each corner alone on the routed design with its extracted parasitics and a
5 % derate (``flow/corner_timing.tcl``). The constraints
(``flow/dsm_cal/constraint.sdc``) take d[6:0] as launched on the falling
edge and valid 1.0 ns after it, give the register port and the outputs 20 %
of the period, and time reset_n's release (recovery and removal), which a
synchronizer on clk outside the block must provide.

.. list-table:: Flow results, commit 85a2453
   :header-rows: 1

   * - Quantity
     - Value
   * - Routing and antenna violations
     - 0
   * - Worst setup slack (slow corner, decisions to the E1 register)
     - 0.115 ns
   * - Worst hold slack (fast corner)
     - 0.105 ns
   * - Cells without fill
     - 6281
   * - Cell area
     - 79669 um2
   * - Core area
     - 181063 um2
   * - CPU time of the run
     - 939 s

Both corners are timed with the one SPEF that the flow's extraction writes,
and the slow Liberty is at 125 C, above the 85 C of the specification. The
flow's report_power, with OpenSTA's default switching activity and not a
workload, reads 36 mW at the slow corner and 56 mW at the fast. No power
from a workload's activity was computed, so the logic's power is not
stated, and the power row above is the analog macro's alone.
