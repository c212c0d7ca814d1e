"""Trim chooser: the RC code from a -20 dBFS capture taken at TRIM 15.

The out-of-band shape of the quantization noise moves with the integrators'
RC.  At that level only three or four comparators toggle and the noise is
correlated with the input, so the linear NTF misreads RC by one to two codes.
The capture's spectrum is matched instead against the model's own captures at
the same level, over a grid of RC, comparator threshold gain and DAC delay,
and the code whose capacitance brings RC nearest to nominal is chosen.
"""

from dataclasses import dataclass

import numpy as np

from . import modulator

LEVEL_DBFS = -20.0
TONE_HZ = 1e6
CLOCKS = 1 << 17
LIBRARY_CLOCKS = 1 << 16
SEGMENT = 512
BANDS = np.geomspace(4e6, 60e6, 17)
RC_GRID = np.arange(0.90, 1.72, 0.03)
GAINS = (0.90, 0.95, 1.0, 1.05, 1.10)
DELAYS = (0.49, 0.54, 0.59, 0.64)
RESET_CODE = 15

# misfit scale of repeated captures at tt; priors on threshold gain (0.95 at
# tt in the loop, 0.88 to 1.0 over the corners) and on DAC delay (0.49 to
# 0.62 over the duty range)
MISFIT_SCALE = 0.01
GAIN_PRIOR = (0.97, 0.08)
DELAY_PRIOR = (0.56, 0.04)

# the design's OTAs at tt (model_blocks), closed-loop poles in rad per clock
OTA1_GAIN, OTA1_POLE = 175.5, 21.7
OTA2_GAIN, OTA2_POLE = 236.5, 17.1


def capacitance(code):
    """C over Cnom of both banks at a code."""
    return 0.82 + 0.03 * np.asarray(code)


def signature(codes):
    """Log power of the output in bands from 4 to 60 MHz, Welch-averaged."""
    output = 2 * np.asarray(codes, float) - modulator.UNITS
    count = len(output) // SEGMENT
    if count < 8:
        raise ValueError("trim capture too short")
    window = np.hanning(SEGMENT)
    spectra = np.abs(np.fft.rfft(output[: count * SEGMENT].reshape(count, SEGMENT) * window, axis=1)) ** 2
    power = spectra.mean(axis=0)
    frequency = np.fft.rfftfreq(SEGMENT, 1 / modulator.CLOCK_HZ)
    levels = []
    for low, high in zip(BANDS[:-1], BANDS[1:]):
        inside = (frequency >= low) & (frequency < high)
        levels.append(np.log10(power[inside].sum()))
    return np.array(levels)


def capture(loop, clocks=CLOCKS, seed=1):
    """-20 dBFS tone at 1 MHz, from reset."""
    amplitude = modulator.UNITS * 10 ** (LEVEL_DBFS / 20)
    run = modulator.simulate(loop, clocks, tones=[(amplitude, TONE_HZ, 0.0)], seed=seed)
    return run.codes


def reference_loop(rc, gain, delay):
    """The design's loop as the chooser knows it, with small dither."""
    return modulator.Loop(rc1=rc, rc2=rc, delay1=np.full(modulator.UNITS, delay),
                          delay2=np.full(modulator.UNITS, delay),
                          thresholds=gain * np.arange(-6.0, 7.0, 2.0),
                          gain1=OTA1_GAIN, gain2=OTA2_GAIN, wcl1=OTA1_POLE, wcl2=OTA2_POLE,
                          noise_hz=np.array([1e3, 64e6]), noise_units=np.array([1e-6, 1e-6]))


@dataclass
class Choice:
    code: int
    rc_at_reset: float
    threshold_gain: float
    delay: float


def choose(codes, library=None):
    """Code for a capture taken at TRIM 15.

    RC, threshold gain and delay trade against each other along a shallow
    valley of the misfit, so RC is taken as the mean over every cell of the
    gain and delay grid, weighted by its misfit and by how likely the design
    makes that gain and delay."""
    measured = signature(codes)
    if library is None:
        library = build_library()
    cells = []
    for (gain, delay), table in library.items():
        misfit = np.array([np.sum((measured - row) ** 2) for row in table])
        k = int(np.argmin(misfit))
        rc = RC_GRID[k]
        if 0 < k < len(RC_GRID) - 1:
            left, middle, right = misfit[k - 1: k + 2]
            curvature = left - 2 * middle + right
            if curvature > 0:
                rc = RC_GRID[k] + 0.5 * (left - right) / curvature * (RC_GRID[1] - RC_GRID[0])
        score = misfit[k] / MISFIT_SCALE + ((gain - GAIN_PRIOR[0]) / GAIN_PRIOR[1]) ** 2 \
            + ((delay - DELAY_PRIOR[0]) / DELAY_PRIOR[1]) ** 2
        cells.append((score, rc, gain, delay))
    scores = np.array([cell[0] for cell in cells])
    weights = np.exp(-(scores - scores.min()) / 2)
    rc_reset = float(np.sum(weights * [cell[1] for cell in cells]) / weights.sum())
    _, _, gain, delay = cells[int(np.argmin(scores))]
    code = best_code(rc_reset)
    return Choice(code, rc_reset, gain, delay)


def build_library(seed=7):
    library = {}
    for gain in GAINS:
        for delay in DELAYS:
            library[gain, delay] = [signature(capture(reference_loop(rc, gain, delay), LIBRARY_CLOCKS, seed))
                                    for rc in RC_GRID]
    return library


def best_code(rc_at_reset):
    rc_codes = rc_at_reset * capacitance(np.arange(16)) / capacitance(RESET_CODE)
    return int(np.argmin(np.abs(np.log(rc_codes))))
