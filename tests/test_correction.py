import numpy as np
import pytest

from model import bench, correction, estimator, modulator


def test_known_output_words():
    outer = [100, 0, 0, 0, 0, 0, -50]
    inner = [0, 0, 0, 0, 0, 0, 40]
    words = correction.output_words([7, 0, 7, 0, 3], outer, inner, (0, 4096, 0))
    assert list(words) == [28722, -28682, 28642, -28642, -4026]


def test_rounding_half_up():
    for inner_word, expected in ((1024, 1), (-1024, 0), (-1025, -1), (1023, 0)):
        words = correction.output_words([7, 7], [0] * 7, [inner_word] + [0] * 6, (2, 0, 0))
        assert words[1] - (7 << correction.FRACTION) == expected


def test_coefficients_fit_nominal_etf2():
    fitted = correction.fit_h2(estimator.nominal_loop())
    assert np.max(np.abs(np.round(fitted * (1 << correction.COEFFICIENT_FRACTION))
                         - correction.COEFFICIENTS)) <= 1
    frequency = np.linspace(0.5e6, 4e6, 50)
    _, _, etf2 = modulator.transfer_functions(estimator.nominal_loop(), frequency)
    response = correction.h2_response(correction.COEFFICIENTS, frequency)
    assert np.max(np.abs(response - etf2) / np.abs(etf2)) < 5e-3
    exact = correction.h2_response(fitted * (1 << correction.COEFFICIENT_FRACTION), frequency)
    assert np.max(np.abs(exact - etf2) / np.abs(etf2)) < 1e-3
    without_a0 = correction.fit_h2(estimator.nominal_loop(), terms=2)
    assert without_a0[0] == 0
    response = correction.h2_response(without_a0 * (1 << correction.COEFFICIENT_FRACTION), frequency)
    assert np.max(np.abs(response - etf2) / np.abs(etf2)) > 0.1


def sfdr(values):
    window = estimator.periodic_hann(len(values))
    clocks = len(values)
    spectrum = np.fft.rfft(window * values)
    from measure import spectrum as measure_spectrum
    return measure_spectrum.tone_figures(spectrum, int(round(1e6 / modulator.CLOCK_HZ * clocks)),
                                         int(round(4e6 / modulator.CLOCK_HZ * clocks)))[1]


def test_true_tables_correct_and_negated_tables_do_not():
    rng = np.random.default_rng(5)
    known1 = bench.planted_set(bench.PLANTED_FLOOR1, rng)
    known2 = bench.planted_set(bench.PLANTED_FLOOR2, rng)
    loop = estimator.nominal_loop().copy(error1=known1, error2=known2)
    clocks = 1 << 16
    run = modulator.simulate(loop, clocks, tones=[(7 * 10 ** (-6 / 20), 1e6 * clocks / 2 ** 16, 0.0)], seed=3)
    raw = sfdr(run.output)
    right = sfdr(correction.corrected(run.codes, known1, known2 - known1))
    wrong = sfdr(correction.corrected(run.codes, -known1, known1 - known2))
    assert raw < 65
    assert right > raw + 15
    assert wrong < raw + 3


def test_tables_out_of_range_fail():
    with pytest.raises(ValueError):
        correction.table_words([0.6, 0, 0, 0, 0, 0, 0])
    with pytest.raises(ValueError):
        correction.output_words([3], [2048] + [0] * 6, [0] * 7, correction.COEFFICIENTS)
    with pytest.raises(ValueError):
        correction.output_words([3], [0] * 6, [0] * 7, correction.COEFFICIENTS)
    with pytest.raises(ValueError):
        correction.output_words([8], [0] * 7, [0] * 7, correction.COEFFICIENTS)
