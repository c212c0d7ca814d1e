"""Time-domain run of the loop of model.ntf, exact between clock edges.

The sine input is carried as two more states, s = A sin(theta) and
c = A cos(theta) with theta = 2 pi f t + phase, so one matrix exponential
per DAC interval steps the loop and the source together.  At edge n the
quantizer reads y = x2 + kz x1 - kd u with u still the code of edge n - 1,
and the new code drives the DACs from n + delay.
"""

import numpy as np

from .ntf import DIRECT, RESONATOR, expm, state_space

LEVELS = 8


def quantize(y):
    """Ideal flash quantizer, thresholds at the even levels, codes odd."""
    return int(np.clip(2 * np.floor(y / 2) + 1, 1 - LEVELS, LEVELS - 1))


def steps(rc=1.0, delay=0.5, tone_cycles_per_clock=0.0, resonator=RESONATOR):
    """Transitions (state, dac) over the early and the late part of a clock."""
    if not 0 < delay < 1:
        raise ValueError("delay must lie between 0 and 1 clock")
    a, b, source, _ = state_space(rc, resonator)
    omega = 2 * np.pi * tone_cycles_per_clock
    generator = np.zeros((5, 5))
    generator[:2, :2] = a
    generator[:2, 2] = source
    generator[2, 3] = omega
    generator[3, 2] = -omega
    generator[:2, 4] = b

    def hold(duration):
        step = expm(generator * duration)
        return step[:4, :4], step[:4, 4]

    return hold(delay), hold(1 - delay)


def run(clocks, amplitude, tone_cycles_per_clock, rc=1.0, delay=0.5, phase=0.0,
        dither=0.0, seed=1, resonator=RESONATOR, states=False):
    """Codes of edges 0 to clocks - 1 from reset, and optionally (x1, x2) at each edge.

    dither is the rms of white noise added at the quantizer input.  Give about
    0.1 units when the tone period is a whole number of clocks, because the
    ideal loop otherwise locks onto that period for long stretches.
    """
    if clocks < 1:
        raise ValueError("run at least one clock")
    noise = np.random.default_rng(seed).normal(0.0, dither, clocks) if dither > 0 else np.zeros(clocks)
    (early_state, early_dac), (late_state, late_dac) = steps(rc, delay, tone_cycles_per_clock, resonator)
    _, _, _, c = state_space(rc, resonator)
    state = np.array([0.0, 0.0, amplitude * np.sin(phase), amplitude * np.cos(phase)])
    held = 0
    codes = np.empty(clocks, dtype=int)
    history = np.empty((clocks, 2))

    for n in range(clocks):
        history[n] = state[:2]
        code = quantize(c @ state[:2] - DIRECT * held + noise[n])
        state = early_state @ state + early_dac * held
        state = late_state @ state + late_dac * code
        held = code
        codes[n] = code

    return (codes, history) if states else codes
