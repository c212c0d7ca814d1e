"""Loop gain from a broken loop, and its margins."""

import numpy as np


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from the two injections at one break point.

    voltage_ratio is -v(driver side)/v(load side) with a series voltage
    injected; current_ratio is -i(driver to node)/i(node to load) with a
    current injected into the node.
    """
    tv = np.asarray(voltage_ratio, dtype=complex)
    ti = np.asarray(current_ratio, dtype=complex)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, loop_gain):
    """Unity-gain frequency and phase margin of a loop gain.

    The unity-gain frequency is the highest downward crossing of |T| = 1.
    The phase margin is the worst over every crossing, from the phase
    unwrapped upward from the lowest frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.size < 3 or frequency.shape != loop_gain.shape:
        raise ValueError("frequency and loop gain must be equal vectors of three or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("loop gain holds a value that is not a number")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must rise")

    magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    logf = np.log10(frequency)
    crossings = []
    for k in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        f = 10 ** (logf[k] + share * (logf[k + 1] - logf[k]))
        crossings.append((f, phase[k] + share * (phase[k + 1] - phase[k]), magnitude[k] > 0))
    downward = [c for c in crossings if c[2]]
    if not downward:
        raise ValueError("loop gain does not fall through unity in the sweep")
    ugf = max(c[0] for c in downward)
    # phase margin: distance from -180 degrees, folded to the nearest multiple of 360
    pm = min(((c[1] + 180) + 180) % 360 - 180 for c in crossings)
    return ugf, pm


def low_frequency_gain_db(gain):
    """Magnitude in dB of the first point of a gain sweep."""
    gain = np.asarray(gain, dtype=complex)
    if gain.size == 0 or not np.isfinite(gain[0]) or gain[0] == 0:
        raise ValueError("no gain at the lowest frequency")
    return 20 * np.log10(abs(gain[0]))
