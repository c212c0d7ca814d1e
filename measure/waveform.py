"""Peak swing and power from transient waveforms."""

import numpy as np


def _checked(time, *waves):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("need a time vector of two or more points")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    out = []
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise ValueError("waveform and time differ in length")
        if not np.all(np.isfinite(wave)):
            raise ValueError("waveform holds a value that is not a number")
        out.append(wave)
    return time, out


def peak_differential(time, positive, negative):
    """Largest |positive - negative| over the record."""
    time, (positive, negative) = _checked(time, positive, negative)
    return float(np.max(np.abs(positive - negative)))


def average_power(time, voltage, current, start, stop):
    """Mean power delivered by a source between start and stop.

    current is ngspice's branch current, which flows into the positive
    terminal, so a source that delivers power shows a negative current.
    """
    time, (voltage, current) = _checked(time, voltage, current)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("averaging window lies outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    volts = np.concatenate([[np.interp(start, time, voltage)], voltage[inside], [np.interp(stop, time, voltage)]])
    amps = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return float(np.trapezoid(-volts * amps, grid) / (stop - start))


def sample_at(time, wave, instants):
    """Values of a waveform at given instants, by linear interpolation."""
    time, (wave,) = _checked(time, wave)
    instants = np.asarray(instants, dtype=float)
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("sampling instant outside the record")
    return np.interp(instants, time, wave)


def rising_edges(time, clock):
    """Instants where a clock rises through the middle of its swing."""
    time, (clock,) = _checked(time, clock)
    middle = (clock.max() + clock.min()) / 2
    if clock.max() - clock.min() <= 0:
        raise ValueError("clock does not toggle")
    above = clock > middle
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    share = (middle - clock[edges]) / (clock[edges + 1] - clock[edges])
    return time[edges] + share * (time[edges + 1] - time[edges])
