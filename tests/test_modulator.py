import numpy as np
import pytest

from model import modulator, ntf


def test_transfer_functions_match_the_plain_loop():
    frequency = np.array([0.5e6, 2.31e6, 4e6, 16e6, 64e6])
    loop = modulator.Loop(delay1=np.full(7, 0.5), delay2=np.full(7, 0.5))
    noise, outer, inner = modulator.transfer_functions(loop, frequency)
    plain = np.array([ntf.ntf(np.exp(2j * np.pi * f / modulator.CLOCK_HZ)) for f in frequency])
    assert np.allclose(np.abs(noise), np.abs(plain), rtol=2e-3)
    assert np.allclose(outer + inner, 1 - noise, atol=1e-12)
    # the inner DAC is a differentiator in the band: -24 dB at 1 MHz, -11.5 dB at 4 MHz
    _, _, inner = modulator.transfer_functions(loop, np.array([1e6, 4e6]))
    assert 20 * np.log10(np.abs(inner)) == pytest.approx([-23.7, -11.6], abs=0.3)


def fine_step(loop, codes, tones, clocks, step=1 / 4000):
    """RK4 of the model's equations with its own decisions replayed."""
    a, columns = modulator.generator(loop, [hz / modulator.CLOCK_HZ for _, hz, _ in tones])
    state = np.zeros(a.shape[0])
    for k, (amplitude, _, phase) in enumerate(tones):
        state[4 + 2 * k] = amplitude * np.sin(phase)
        state[5 + 2 * k] = amplitude * np.cos(phase)
    bits = np.where(codes[None, :] > np.arange(7)[:, None], 1.0, -1.0)
    previous = np.where(np.arange(7) < 3, 1.0, -1.0)
    weight1, weight2 = 1 + loop.error1, 1 + loop.error2
    edges, peak = [], 0.0
    cuts = np.unique(np.concatenate([[0.0], loop.delay1, loop.delay2, [1.0]]))
    for n in range(clocks):
        edges.append(state[:4].copy())
        present = bits[:, n]
        for start, stop in zip(cuts[:-1], cuts[1:]):
            on1 = np.where(loop.delay1 <= start, present, previous)
            on2 = np.where(loop.delay2 <= start, present, previous)
            drive = columns[:, 1] * (weight1 @ on1) + columns[:, 2] * (weight2 @ on2)
            count = max(1, int(np.ceil((stop - start) / step)))
            h = (stop - start) / count
            for _ in range(count):
                k1 = a @ state + drive
                k2 = a @ (state + h / 2 * k1) + drive
                k3 = a @ (state + h / 2 * k2) + drive
                k4 = a @ (state + h * k3) + drive
                state = state + h / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
                peak = max(peak, abs(state[1]))
        previous = present
    return np.array(edges), peak


def test_model_is_exact_between_edges_against_a_fine_step_integration():
    rng = np.random.default_rng(3)
    loop = modulator.Loop(delay1=0.53 + rng.uniform(0, 0.02, 7), delay2=0.55 + rng.uniform(0, 0.02, 7),
                          error1=rng.normal(0, 0.01, 7), error2=rng.normal(0, 0.03, 7),
                          gain1=275, gain2=300, wcl1=27.5, wcl2=16, rc1=1.1, rc2=0.95)
    tones = [(3.5, 2e6, 0.3)]
    clocks = 40
    run = modulator.simulate(loop, clocks, tones=tones, states=True)
    edges, peak = fine_step(loop, run.codes, tones, clocks)
    assert np.max(np.abs(run.states - edges)) < 1e-6
    # peaks at switching instants sit within the OTA pole's lag of the true peak
    assert run.int1_peak == pytest.approx(peak, rel=0.01)
    assert run.int1_peak <= peak + 1e-9


def test_peaks_are_taken_between_edges_too():
    tone = [(7 * 10 ** (-6 / 20), 2e6, 0.0)]
    loop = modulator.Loop(delay1=np.full(7, 0.55), delay2=np.full(7, 0.55))
    run = modulator.simulate(loop, 2000, tones=tone, states=True, peak_from=100)
    at_edges = np.abs(run.states[100:, 3]).max()
    # int2 carries the direct steps between edges, which its edge samples miss
    assert run.int2_peak > 1.3 * at_edges


def test_unit_errors_of_each_dac_reach_their_own_column():
    tone = [(3.5, 1e6, 0.0)]
    base = modulator.Loop(delay1=np.full(7, 0.54), delay2=np.full(7, 0.54), resonator=0.0)
    reference = modulator.simulate(base, 512, tones=tone, states=True)
    only_outer = modulator.simulate(base.copy(error1=np.eye(7)[3] * 1e-3), 8, tones=tone, states=True)
    only_inner = modulator.simulate(base.copy(error2=np.eye(7)[3] * 1e-3), 8, tones=tone, states=True)
    # at the second edge the outer error has moved int1 and the inner one only int2
    assert abs(only_outer.states[1, 0] - reference.states[1, 0]) > 1e-5
    assert abs(only_inner.states[1, 0] - reference.states[1, 0]) < 1e-12
    assert abs(only_inner.states[1, 2] - reference.states[1, 2]) > 1e-5


def test_bad_loop_settings_fail():
    with pytest.raises(ValueError):
        modulator.simulate(modulator.Loop(rc1=0), 10)
    with pytest.raises(ValueError):
        modulator.simulate(modulator.Loop(delay1=np.full(7, 1.2)), 10)
    with pytest.raises(ValueError):
        modulator.simulate(modulator.Loop(), 0)
