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
     - each OTA's open-loop gain and gain-bandwidth, loaded as in the loop
   * - thresholds
     - the comparator bank on its ladder, at int2's output common mode,
       driven through int2's output impedance
   * - cubic
     - each OTA's DC transfer in its loop's resistive feedback
   * - input scale
     - Rin's current per volt against the mean DAC1 unit

Calibration
-----------

A product is calibrated once, offline, in three captures of D[6:0]:

1. With TRIM at its reset value of 15, a -20 dBFS tone at 1 MHz is captured
   for 131072 clocks. The trim chooser (``model/trim.py``) matches the
   capture's out-of-band spectrum in 16 bands from 4 to 60 MHz against the
   design's own loop at that level, over a grid of RC, comparator threshold
   gain (0.93 to 1.06) and DAC delay, and writes the code whose capacitance
   brings RC nearest to nominal.
2. With that code, two tones of -10 dBFS each at 3.2 and 3.6 MHz are
   captured. The estimator (``model/estimator.py``) follows the
   frequency-domain mask-based calibration of the outer and inner DACs
   (section IV of that paper). It removes the tones and everything above
   4 MHz from the output and from every unit's bit, filters each unit's bit
   by ETF1 and ETF2 in amplitude and phase, whitens the rows by 1/abs(NTF),
   and solves in the zero-sum subspace of each DAC for d1_j and
   r_j = d2_j - d1_j.
3. The outer table (d1_j) and the inner table (r_j) are written to the
   correction logic, which outputs y = v + sum d1_j x_j + H2 (sum r_j x_j),
   with H2 a copy of ETF2, so that only NTF E1 is left.

The model's rows take the whole sequence at each corner and sample: the code
chosen in step 1 sets rc1 and rc2, the estimator sees only the two-tone
capture and the design's ETFs at that corner's delay and RC (the unit errors
set to zero), and the -6 dBFS tone at 1 MHz is read before and after the
correction over 262144 clocks.

Capture files
-------------

``python3 -m model.estimator CAPTURE --out FOLDER`` reads a capture and writes
``outer.table`` and ``inner.table`` into FOLDER, one line per unit (unit
number, then its error in units of one DAC unit). The first line of a capture
is its header, and every following line holds one code:

.. code-block:: text

   ctdsm capture clock_hz=128000000.000000 tones_hz=3200000.000000,3600000.000000 length=2097152
   4
   3
   ...

A code is the number of decisions D0 to D6 that are high, from 0 to 7, on a
line of its own. A header that differs from this form, a line that is not
one code, a code outside the eight levels, or a number of lines other than
the header's length (a truncated file) stops the command with an error that
names the file and line, and it writes no table. ``--rc`` and ``--delay``
give the loop's RC and DAC delay when they differ from nominal.
