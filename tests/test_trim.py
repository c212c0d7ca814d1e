import numpy as np
import pytest

from model import modulator, trim


@pytest.fixture(scope="module")
def library():
    return trim.build_library()


def chip(rc_at_nominal_code, gain=1.0, duty=0.5):
    """A loop unlike the chooser's own: other OTAs, thresholds with offsets, noise."""
    rc = rc_at_nominal_code * trim.capacitance(trim.RESET_CODE) / trim.capacitance(6)
    offsets = np.random.default_rng(1).normal(0, 0.1, 7)
    return modulator.Loop(rc1=rc, rc2=1.02 * rc, delay1=np.full(7, duty + 0.04), delay2=np.full(7, duty + 0.045),
                          thresholds=gain * np.arange(-6.0, 7.0, 2.0) + offsets,
                          gain1=250, gain2=320, wcl1=24.0, wcl2=18.0,
                          noise_hz=np.array([1e3, 1e6, 4e6]), noise_units=np.array([6e-6, 4e-7, 3.7e-7]))


@pytest.mark.parametrize("rc, gain, duty", [
    (0.80, 1.0, 0.5), (1.23, 1.0, 0.5),
    (0.80, 1.0, 0.45), (1.23, 1.0, 0.55), (1.0, 1.0, 0.45), (1.0, 1.0, 0.55),
    (1.0, 0.93, 0.5), (1.0, 1.06, 0.5), (1.23, 0.93, 0.5),
    # listed miss: two codes high, the fit trades the high gain for RC
    pytest.param(0.80, 1.06, 0.5, marks=pytest.mark.xfail(reason="listed miss, two codes off", strict=False)),
])
def test_chosen_code_is_within_one_step_of_the_best(library, rc, gain, duty):
    loop = chip(rc, gain, duty)
    choice = trim.choose(trim.capture(loop, seed=5), library)
    best = trim.best_code(loop.rc1)
    assert abs(choice.code - best) <= 1


def test_codes_follow_the_capacitance():
    assert trim.best_code(trim.capacitance(15) / trim.capacitance(6)) == 6
    assert trim.best_code(trim.capacitance(15) / trim.capacitance(0)) == 0
    assert trim.best_code(1.0) == 15


def test_short_capture_fails():
    with pytest.raises(ValueError):
        trim.signature(np.zeros(1000, dtype=int))
