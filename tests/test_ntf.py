import numpy as np
import pytest

from model import ntf


def test_nominal_loop_is_second_order_difference():
    # (1 - 1/z)^2 gives 4 at fs/2 and 2 at fs/4; the resonator moves them slightly
    assert abs(ntf.ntf(-1)) == pytest.approx(4.0, rel=0.02)
    assert abs(ntf.ntf(1j)) == pytest.approx(2.0, rel=0.02)


def test_without_resonator_the_match_is_exact():
    for z in (-1, 1j, np.exp(0.3j)):
        exact = (1 - 1 / z) ** 2
        assert 1 / (1 + ntf.loop_filter(z, resonator=0.0)) == pytest.approx(exact, rel=1e-9)


def test_resonator_puts_a_zero_near_2_31_mhz():
    frequency = np.linspace(1.5e6, 3.5e6, 401)
    gains = [abs(ntf.ntf(np.exp(2j * np.pi * f / 128e6))) for f in frequency]
    assert frequency[int(np.argmin(gains))] == pytest.approx(2.31e6, rel=0.03)


def test_fast_rc_and_late_dac_look_alike_out_of_band():
    fast = abs(ntf.ntf(-1, rc=0.80)), abs(ntf.ntf(1j, rc=0.80))
    late = abs(ntf.ntf(-1, delay=0.55)), abs(ntf.ntf(1j, delay=0.55))
    assert fast == pytest.approx((3.17, 2.51), abs=0.01)
    assert late == pytest.approx((2.90, 2.44), abs=0.01)


@pytest.mark.parametrize("keywords", [{"delay": 0.0}, {"delay": 1.2}, {"rc": 0.0}, {"rc": -1.0}])
def test_refuses_impossible_loops(keywords):
    with pytest.raises(ValueError):
        ntf.loop_filter(-1, **keywords)
