"""State-space model of the modulator, exact between switching instants.

Time is in clock periods T and levels in quantizer units (codes at the odd
levels -7 to 7, thresholds at the even levels).  Each integrator has a charge
state x and an output w that follows x through its OTA's closed-loop pole:

    x1' = (vin - u1 - g w2 - (beta1 / a1) w1) / rc1
    w1' = wcl1 (x1 - w1)
    x2' = (w1 - ki u2 - (beta2 / a2) w2) / rc2
    w2' = wcl2 (x2 + kz w1 - kd u2 - w2)

The quantizer reads y = w2 at each rising edge.  Unit j of each DAC carries
the thermometer bit x_j = +-1 weighted by its own current (1 + d_j), and
switches at its own delay tau_j after the edge, so u1 = sum (1 + d1_j) x_j(t).
The input tones are carried as oscillator states, so every segment between
two switching instants is one matrix exponential.

Finite DC gain a leaves the output over a at the virtual ground, which draws
beta times its share of current (beta is the integrator's total input
conductance over that of its signal resistor); the leak terms carry it in the
units of each integrator's input.  The cubic part of each virtual-ground
error (cubic w^3, in the same units, from the OTA's DC transfer) is applied
once a clock.  Input-referred noise is a per-clock input sample with the measured
spectrum, and clock jitter moves every DAC edge of a clock by the same time.
"""

from dataclasses import dataclass, field

import numpy as np

try:
    from numba import njit
except ImportError as error:
    raise ImportError("the model's clock loop needs numba (requirements.txt)") from error

from .ntf import DIRECT, INNER, PROPORTIONAL, RESONATOR, expm

UNITS = 7
LEVELS = 8
CLOCK_HZ = 128e6
BAND_HZ = 4e6
FULL_SCALE_V = 0.8          # 0 dBFS, peak differential, equals seven DAC1 units
INPUT_VOLTS = FULL_SCALE_V / 7
INT1_VOLTS = 0.05399        # int1 output per unit at nominal Rin C1 (0.8/7 T/(Rin C1))
INT2_VOLTS = 0.0375         # int2 output per unit, half the 75 mV quantizer step
BETA1 = 2.351               # 1 + 7 Rin/Ru1 + Rin/Rg
BETA2 = 1.837               # 1 + 7 R21/Ru2


@dataclass
class Loop:
    rc1: float = 1.0
    rc2: float = 1.0
    delay1: np.ndarray = field(default_factory=lambda: np.full(UNITS, 0.5))
    delay2: np.ndarray = field(default_factory=lambda: np.full(UNITS, 0.5))
    error1: np.ndarray = field(default_factory=lambda: np.zeros(UNITS))
    error2: np.ndarray = field(default_factory=lambda: np.zeros(UNITS))
    thresholds: np.ndarray = field(default_factory=lambda: np.arange(-6.0, 7.0, 2.0))
    gain1: float = np.inf
    gain2: float = np.inf
    wcl1: float = np.inf       # closed-loop pole of each integrator, rad per T
    wcl2: float = np.inf
    cubic1: float = 0.0        # virtual-ground error over w^3, input units
    cubic2: float = 0.0
    resonator: float = RESONATOR
    jitter: float = 0.0        # rms of the DAC edges, in T
    noise_hz: np.ndarray = None
    noise_units: np.ndarray = None   # input-referred density, units/rtHz
    input_scale: float = 1.0   # input units a nominal unit gives (Rin against the DAC1 unit)

    def copy(self, **changes):
        values = {name: getattr(self, name) for name in self.__dataclass_fields__}
        values.update(changes)
        return Loop(**values)


def _ideal_pole(value):
    # a pole far above the loop stands for an ideal OTA
    return 1e4 if not np.isfinite(value) else float(value)


def generator(loop, tones_per_clock=()):
    """Matrix a and input columns (vin, u1, u2) of the loop with its oscillators."""
    if not (loop.rc1 > 0 and loop.rc2 > 0):
        raise ValueError("rc must be positive")
    wcl1, wcl2 = _ideal_pole(loop.wcl1), _ideal_pole(loop.wcl2)
    leak1 = BETA1 * INT1_VOLTS / INPUT_VOLTS / loop.gain1 if np.isfinite(loop.gain1) else 0.0
    leak2 = BETA2 * INT2_VOLTS / INT1_VOLTS / loop.gain2 if np.isfinite(loop.gain2) else 0.0
    size = 4 + 2 * len(tones_per_clock)
    a = np.zeros((size, size))
    a[0, 1] = -leak1 / loop.rc1
    a[0, 3] = -loop.resonator / loop.rc1
    a[1, 0], a[1, 1] = wcl1, -wcl1
    a[2, 1] = 1 / loop.rc2
    a[2, 3] = -leak2 / loop.rc2
    a[3, 1], a[3, 2], a[3, 3] = wcl2 * PROPORTIONAL, wcl2, -wcl2
    for k, frequency in enumerate(tones_per_clock):
        row = 4 + 2 * k
        omega = 2 * np.pi * frequency
        a[0, row] = 1 / loop.rc1
        a[row, row + 1] = omega
        a[row + 1, row] = -omega
    columns = np.zeros((size, 3))
    columns[0, 0] = 1 / loop.rc1
    columns[0, 1] = -1 / loop.rc1
    columns[2, 2] = -INNER / loop.rc2
    columns[3, 2] = -wcl2 * DIRECT
    return a, columns


def hold(a, columns, duration):
    """State transition over duration and the response to each column held."""
    size, inputs = columns.shape
    augmented = np.zeros((size + inputs, size + inputs))
    augmented[:size, :size] = a * duration
    augmented[:size, size:] = columns * duration
    step = expm(augmented)
    return step[:size, :size], step[:size, size:]


@dataclass
class Segments:
    transition: np.ndarray     # (segments, size, size)
    response: np.ndarray       # (segments, size, 3): vin, u1, u2
    switched1: np.ndarray      # (segments, 7): unit already on its new bit
    switched2: np.ndarray
    ends: np.ndarray           # end of each segment within the clock


def segments(loop, tones_per_clock=()):
    """Clock cut at every unit's switching instant."""
    delays = np.concatenate([loop.delay1, loop.delay2])
    if np.any(delays <= 0) or np.any(delays >= 1):
        raise ValueError("every DAC delay must lie inside the clock")
    a, columns = generator(loop, tones_per_clock)
    cuts = np.unique(np.concatenate([[0.0], delays, [1.0]]))
    count = len(cuts) - 1
    size = a.shape[0]
    transition = np.empty((count, size, size))
    response = np.empty((count, size, 3))
    for k in range(count):
        transition[k], response[k] = hold(a, columns, cuts[k + 1] - cuts[k])
    switched1 = np.array([loop.delay1 <= cuts[k] for k in range(count)])
    switched2 = np.array([loop.delay2 <= cuts[k] for k in range(count)])
    return Segments(transition, response, switched1, switched2, cuts[1:])


@njit(cache=True)
def _clock_loop(state, transition, response, switched1, switched2, weight1, weight2,
                thresholds, noise, jitter, jitter1, jitter2, cubic1, cubic2, rc1, rc2,
                peak_from, codes, peaks, edges):
    clocks = codes.shape[0]
    count = transition.shape[0]
    size = state.shape[0]
    previous = np.empty(7)
    present = np.empty(7)
    for j in range(7):
        previous[j] = 1.0 if j < 3 else -1.0
    scratch = np.empty(size)
    for n in range(clocks):
        y = state[3]
        if n < edges.shape[0]:
            for row in range(4):
                edges[n, row] = state[row]
        level = 0
        for j in range(7):
            if y > thresholds[j]:
                present[j] = 1.0
                level += 1
            else:
                present[j] = -1.0
        codes[n] = level
        for k in range(count):
            u1 = 0.0
            u2 = 0.0
            for j in range(7):
                u1 += weight1[j] * (present[j] if switched1[k, j] else previous[j])
                u2 += weight2[j] * (present[j] if switched2[k, j] else previous[j])
            for row in range(size):
                total = response[k, row, 0] * noise[n] + response[k, row, 1] * u1 + response[k, row, 2] * u2
                for column in range(size):
                    total += transition[k, row, column] * state[column]
                scratch[row] = total
            for row in range(size):
                state[row] = scratch[row]
            if n >= peak_from:
                if abs(state[1]) > peaks[0]:
                    peaks[0] = abs(state[1])
                if abs(state[3]) > peaks[1]:
                    peaks[1] = abs(state[3])
        # a late edge leaves the old bit on for jitter[n] more
        step1 = 0.0
        step2 = 0.0
        for j in range(7):
            step1 += weight1[j] * (previous[j] - present[j])
            step2 += weight2[j] * (previous[j] - present[j])
        for row in range(size):
            state[row] += jitter[n] * (jitter1[row] * step1 + jitter2[row] * step2)
        state[0] -= cubic1 * state[1] ** 3 / rc1
        state[2] -= cubic2 * state[3] ** 3 / rc2
        for j in range(7):
            previous[j] = present[j]


@dataclass
class Run:
    codes: np.ndarray          # thermometer count 0 to 7 at each edge
    int1_peak: float           # units, from peak_from on, at every switching instant
    int2_peak: float
    states: np.ndarray = None  # x1, w1, x2, w2 at each edge, when asked for

    @property
    def output(self):
        return 2 * self.codes.astype(float) - UNITS

    def bits(self):
        """x_j = +-1 of each unit at each edge, shape (7, clocks)."""
        return np.where(self.codes[None, :] > np.arange(UNITS)[:, None], 1.0, -1.0)


def noise_samples(loop, clocks, rng):
    """Input-referred noise, one sample a clock, with the loop's density."""
    if loop.noise_hz is None or clocks < 2:
        return np.zeros(clocks)
    frequency = np.fft.rfftfreq(clocks, 1 / CLOCK_HZ)
    log_hz = np.log(np.asarray(loop.noise_hz))
    log_density = np.log(np.asarray(loop.noise_units))
    density = np.exp(np.interp(np.log(np.maximum(frequency, loop.noise_hz[0])), log_hz, log_density))
    white = np.fft.rfft(rng.standard_normal(clocks))
    # unit white noise has a one-sided density of 2/fs
    shaped = np.fft.irfft(white * density * np.sqrt(CLOCK_HZ / 2), clocks)
    return shaped


def simulate(loop, clocks, tones=(), seed=1, peak_from=0, states=False):
    """Run the loop from reset; tones are (amplitude, hz, phase) each, the
    amplitude in nominal units (7 is 0 dBFS, 0.8 V peak differential)."""
    if clocks < 1:
        raise ValueError("run at least one clock")
    per_clock = [hz / CLOCK_HZ for _, hz, _ in tones]
    cut = segments(loop, per_clock)
    size = cut.transition.shape[1]
    state = np.zeros(size)
    for k, (amplitude, _, phase) in enumerate(tones):
        state[4 + 2 * k] = loop.input_scale * amplitude * np.sin(phase)
        state[5 + 2 * k] = loop.input_scale * amplitude * np.cos(phase)
    rng = np.random.default_rng([seed, 1])
    noise = noise_samples(loop, clocks, rng)
    jitter = rng.standard_normal(clocks) * loop.jitter if loop.jitter > 0 else np.zeros(clocks)
    a, columns = generator(loop, per_clock)
    late1, _ = hold(a, columns, 1 - float(np.mean(loop.delay1)))
    late2, _ = hold(a, columns, 1 - float(np.mean(loop.delay2)))
    jitter1 = late1 @ columns[:, 1]
    jitter2 = late2 @ columns[:, 2]
    codes = np.zeros(clocks, dtype=np.int8)
    peaks = np.zeros(2)
    edges = np.zeros((clocks if states else 1, 4))
    _clock_loop(state, cut.transition, cut.response, cut.switched1, cut.switched2,
                1 + np.asarray(loop.error1, float), 1 + np.asarray(loop.error2, float),
                np.asarray(loop.thresholds, float), noise, jitter, jitter1, jitter2,
                BETA1 * loop.cubic1, BETA2 * loop.cubic2, loop.rc1, loop.rc2,
                peak_from, codes, peaks, edges)
    return Run(codes, peaks[0], peaks[1], edges if states else None)


def loop_filters(loop, frequency_hz):
    """L1 and L2 at each frequency, with y = -(L1 u1 + L2 u2) at the edges.

    Each DAC is taken with its mean delay and nominal units."""
    a, columns = generator(loop)
    gains = []
    z = np.exp(2j * np.pi * np.asarray(frequency_hz) / CLOCK_HZ)
    whole, _ = hold(a, columns, 1.0)
    values, vectors = np.linalg.eig(whole)
    inverse = np.linalg.inv(vectors)
    for dac, delays in ((1, loop.delay1), (2, loop.delay2)):
        delay = float(np.mean(delays))
        early_state, early_input = hold(a, columns, delay)
        late_state, late_input = hold(a, columns, 1 - delay)
        previous = late_state @ early_input[:, dac]
        present = late_input[:, dac]
        # y(z) = c (zI - Phi)^-1 (present + previous / z) u(z)
        left = np.array([0, 0, 0, 1.0]) @ vectors
        right_present = inverse @ present
        right_previous = inverse @ previous
        resolvent = 1 / (z[:, None] - values[None, :])
        response = resolvent @ (left * right_present) + (resolvent @ (left * right_previous)) / z
        gains.append(-response)
    return gains[0], gains[1]


def transfer_functions(loop, frequency_hz):
    """NTF, ETF1 and ETF2; ETF1 + ETF2 = 1 - NTF."""
    l1, l2 = loop_filters(loop, frequency_hz)
    ntf = 1 / (1 + l1 + l2)
    return ntf, l1 * ntf, l2 * ntf
