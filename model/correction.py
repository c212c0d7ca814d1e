"""Bit-exact copy of the correction logic dsm_cal (rtl/dsm_cal.sv).

With x_j = +-1 the bit of unit j and v = sum x_j, the logic forms

    E1[n] = sum x_j[n] d1_j,   Er[n] = sum x_j[n] r_j,
    y[n]  = v[n] + E1[n] + H2(Er)[n],
    H2    = (1 - z^-1) (a1 z^-1 + a2 z^-2) + a0 z^-1,

in two's complement.  The tables hold d1_j and r_j in FRACTION bits of a
unit, the coefficients a0, a1 and a2 in COEFFICIENT_FRACTION bits, and H2's
sum of products is rounded half up to FRACTION bits.  The differentiator
keeps ETF2's zero at DC, and a0 carries the small part of ETF2 that OTA1's
finite gain leaves there (ETF2 reads about 0.0084 at DC at tt).
"""

import numpy as np

from . import modulator

UNITS = modulator.UNITS
FRACTION = 12
TABLE_WIDTH = 12
COEFFICIENT_FRACTION = 12
COEFFICIENT_WIDTH = 16
OUTPUT_WIDTH = FRACTION + 6
# a0, a1 and a2 of the nominal loop (estimator.nominal_loop), as the logic
# holds them
COEFFICIENTS = (34, 6501, -1080)
# edges from the one that takes a code to the one that gives its output
LATENCY = 2
# past codes that an output depends on
HISTORY = 3
FIT_BAND_HZ = (20e3, modulator.BAND_HZ)


def words(values, fraction, width):
    """Signed words of width bits, values rounded to fraction bits."""
    scaled = np.round(np.asarray(values, float) * (1 << fraction)).astype(np.int64)
    limit = 1 << (width - 1)
    if np.any(scaled >= limit) or np.any(scaled < -limit):
        raise ValueError(f"a value lies outside the {width}-bit word of {fraction} fractional bits")
    return scaled


def table_words(values):
    return words(values, FRACTION, TABLE_WIDTH)


def fit_h2(loop, band_hz=FIT_BAND_HZ, points=200, terms=3):
    """Real a0, a1, a2 of H2 fitted to the loop's ETF2 over the band; with
    terms=2, a0 is held at zero."""
    frequency = np.linspace(band_hz[0], band_hz[1], points)
    _, _, etf2 = modulator.transfer_functions(loop, frequency)
    z = np.exp(2j * np.pi * frequency / modulator.CLOCK_HZ)
    differentiator = 1 - 1 / z
    design = np.stack([1 / z, differentiator / z, differentiator / z ** 2], axis=1)[:, 3 - terms:]
    stacked = np.vstack([design.real, design.imag])
    target = np.concatenate([etf2.real, etf2.imag])
    coefficients, *_ = np.linalg.lstsq(stacked, target, rcond=None)
    return np.concatenate([np.zeros(3 - terms), coefficients])


def coefficient_words(coefficients):
    return words(coefficients, COEFFICIENT_FRACTION, COEFFICIENT_WIDTH)


def h2_response(coefficient_words, frequency_hz, coefficient_fraction=COEFFICIENT_FRACTION):
    a0, a1, a2 = np.asarray(coefficient_words, float) / (1 << coefficient_fraction)
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) / modulator.CLOCK_HZ)
    return a0 / z + (1 - 1 / z) * (a1 / z + a2 / z ** 2)


def thermometer(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or np.any(codes < 0) or np.any(codes > UNITS):
        raise ValueError("codes must be counts from 0 to 7")
    return np.where(codes[None, :] > np.arange(UNITS)[:, None], 1, -1).astype(np.int64)


def output_words(codes, outer, inner, coefficients, fraction=FRACTION,
                 coefficient_fraction=COEFFICIENT_FRACTION):
    """dsm_cal's output word for every code, from a cleared history.

    outer, inner and coefficients are integer words; the result counts
    units in fraction bits."""
    bits = thermometer(codes)
    outer = np.asarray(outer, np.int64)
    inner = np.asarray(inner, np.int64)
    width = TABLE_WIDTH + fraction - FRACTION
    limit = 1 << (width - 1)
    for table in (outer, inner):
        if table.shape != (UNITS,) or np.any(table >= limit) or np.any(table < -limit):
            raise ValueError(f"a table holds seven words of {width} bits")
    a0, a1, a2 = (int(value) for value in coefficients)
    level = bits.sum(axis=0) << fraction
    error1 = outer @ bits
    error_r = inner @ bits
    padded = np.concatenate([np.zeros(HISTORY, np.int64), error_r])
    count = len(error_r)
    past1, past2, past3 = (padded[HISTORY - delay:HISTORY - delay + count] for delay in (1, 2, 3))
    products = a0 * past1 + a1 * (past1 - past2) + a2 * (past2 - past3)
    shaped = (products + (1 << (coefficient_fraction - 1))) >> coefficient_fraction
    return level + error1 + shaped


def corrected(codes, outer, inner, coefficients=COEFFICIENTS):
    """The corrected output in units, through the fixed-point path."""
    return output_words(codes, table_words(outer), table_words(inner), coefficients) / (1 << FRACTION)
