import numpy as np
import pytest

from measure import spectrum
from model import loop, ntf

MINUS_6_DBFS = 7 * 10 ** (-6 / 20)


def measured_ntf(delay, clocks=16384, segment=512):
    """V / E from averaged cross-spectra, E being the quantizer error at each edge."""
    codes, states = loop.run(256 + clocks, MINUS_6_DBFS, 1 / 128, delay=delay, dither=0.1, states=True)
    held = np.concatenate([[0], codes[:-1]])
    error = codes - (ntf.PROPORTIONAL * states[:, 0] + states[:, 1] - ntf.DIRECT * held)
    window = spectrum.periodic_hann(segment)
    output = np.fft.rfft(codes[256:].reshape(-1, segment) * window, axis=1)
    quantizer = np.fft.rfft(error[256:].reshape(-1, segment) * window, axis=1)
    return np.mean(output * np.conj(quantizer), axis=0) / np.mean(np.abs(quantizer) ** 2, axis=0)


def test_codes_are_odd_and_stay_within_the_quantizer():
    codes = loop.run(4096, MINUS_6_DBFS, 1 / 128)
    assert np.all(codes % 2 == 1)
    assert set(codes) == {-7, -5, -3, -1, 1, 3, 5, 7}
    overloaded = loop.run(256, 9.0, 0.0, phase=np.pi / 2)
    assert overloaded.max() == 7 and overloaded.min() >= -7


def test_states_start_from_reset():
    codes, states = loop.run(64, MINUS_6_DBFS, 1 / 128, states=True)
    assert states.shape == (64, 2)
    assert np.all(states[0] == 0)
    assert np.any(states[1:] != 0)


@pytest.mark.parametrize("level", [2.5, -4.1, 0.3])
def test_dc_input_comes_out_as_the_mean_code(level):
    # the resonator leaves a finite DC loop gain, so the mean sits 1.3 % short
    codes = loop.run(256 + 8192, level, 0.0, phase=np.pi / 2)[256:]
    expected = level * (1 - ntf.ntf(1.0).real)
    assert codes.mean() == pytest.approx(expected, abs=0.005)


@pytest.mark.parametrize("delay", [0.5, 0.45])
def test_noise_shape_matches_the_ntf(delay):
    ratio = measured_ntf(delay)
    # in band clear of the tone (bins 3 to 5), either side of the resonator notch, then fs/4 and fs/2
    for k in (2, 6, 13, 16):
        expected = abs(ntf.ntf(np.exp(2j * np.pi * k / 512), delay=delay))
        assert 20 * np.log10(abs(ratio[k]) / expected) == pytest.approx(0, abs=0.5)
    for k in (128, 256):
        assert abs(ratio[k]) == pytest.approx(abs(ntf.ntf(np.exp(2j * np.pi * k / 512), delay=delay)), rel=0.02)


def test_long_record_sqnr():
    codes = loop.run(256 + 65536, MINUS_6_DBFS, 1 / 128, dither=0.1)[256:]
    sqnr, _ = spectrum.hann_sndr(codes, 512, 2048)
    assert 62.8 < sqnr < 63.8


@pytest.mark.parametrize("keywords", [{"clocks": 0}, {"delay": 0.0}, {"delay": 1.0}, {"rc": 0.0}])
def test_refuses_impossible_runs(keywords):
    arguments = {"clocks": 16, "amplitude": 1.0, "tone_cycles_per_clock": 1 / 128, **keywords}
    with pytest.raises(ValueError):
        loop.run(**arguments)
