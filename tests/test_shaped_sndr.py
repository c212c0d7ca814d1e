import numpy as np
import pytest

from measure import spectrum
from model import loop

CLOCK = 128e6
LONG = 65536


@pytest.fixture(scope="module")
def runs():
    """Four long runs at -6 dBFS and 1 MHz, each with its SQNR over all 65536 clocks.

    A dither of 0.1 units at the quantizer is added because without it the
    ideal loop locks onto the 128-clock period of the tone for long stretches,
    and the records then repeat one another.
    """
    amplitude = 7 * 10 ** (-6 / 20)
    result = []
    for seed in range(1, 5):
        codes = loop.run(256 + LONG, amplitude, 1 / 128, dither=0.1, seed=seed)[256:].astype(float)
        truth, _ = spectrum.hann_sndr(codes, LONG // 128, LONG // 32)
        result.append((codes, truth))
    return result


def errors(runs, length, reading):
    found = []
    for codes, truth in runs:
        records = codes[:LONG // length * length].reshape(-1, length)
        found.extend(reading(record) - truth for record in records)
    return np.array(found)


def lowpass(record):
    return spectrum.filtered_sndr(record, 1e6, CLOCK, 4e6)[0]


def hann_guard_2(record):
    return spectrum.hann_sndr(record, record.size // 128, record.size // 32, guard=2)[0]


def within_bounds(error):
    return -1.1 < error.mean() < -0.6 and error.max() < 6.6 and error.std() < 2.0


def test_truth_is_the_ideal_loop(runs):
    assert all(62.8 < truth < 63.8 for _, truth in runs)


# measured: 512 clocks read -0.86 dB on average, at most +6.43 and with a
# deviation of 1.86 dB; 640 clocks -0.68, +5.49 and 1.59 dB
@pytest.mark.parametrize("length, records, mean, most, deviation", [
    (512, 512, (-1.1, -0.6), 6.6, 2.0),
    (640, 408, (-1.1, -0.3), 6.5, 1.9),
])
def test_lowpass_reading_reads_low(runs, length, records, mean, most, deviation):
    error = errors(runs, length, lowpass)
    assert error.size == records
    assert mean[0] < error.mean() < mean[1]
    assert error.max() < most
    assert error.std() < deviation


def test_hann_guard_2_on_512_clocks_reads_high(runs):
    # mean +1.85, max +10.8 and deviation 3.0 dB on the same runs
    error = errors(runs, 512, hann_guard_2)
    assert error.mean() > 1.0
    assert not within_bounds(error)
