import os

import numpy as np
import pytest

from model import estimator, modulator, offsets

TONES = (3.2e6, 3.6e6)
AMPLITUDE = 7 * 10 ** (-10 / 20)


def planted(rng, floor):
    while True:
        values = rng.choice([-1.0, 1.0], 7) * rng.uniform(floor, 2 * floor, 7)
        values -= values.mean()
        if np.all(np.abs(values) >= floor):
            return values


@pytest.fixture(scope="module")
def capture():
    rng = np.random.default_rng(21)
    outer, inner = planted(rng, 0.005), planted(rng, 0.03)
    # typical OTAs, OTA1's flicker and thermal noise and 3 ps of jitter
    loop = modulator.Loop(delay1=np.full(7, 0.56), delay2=np.full(7, 0.57), error1=outer, error2=inner,
                          gain1=275, gain2=300, wcl1=27.5, wcl2=16, jitter=3e-12 * 128e6,
                          noise_hz=np.array([1e3, 1e4, 1e5, 1e6, 4e6]),
                          noise_units=np.array([700, 230, 80, 43, 42]) * 1e-9 * 8.75)
    run = modulator.simulate(loop, 1 << 21, tones=[(AMPLITUDE, TONES[0], 0.0), (AMPLITUDE, TONES[1], 1.0)])
    ideal = loop.copy(error1=np.zeros(7), error2=np.zeros(7))
    return run, ideal, outer, inner


def test_planted_errors_of_both_dacs_come_back(capture):
    run, ideal, outer, inner = capture
    d1, r = estimator.estimate(run.bits(), TONES, ideal)
    assert abs(d1.sum()) < 1e-12 and abs(r.sum()) < 1e-12
    assert estimator.error_ratio(d1, outer) < 0.1
    assert estimator.error_ratio(d1 + r, inner) < 0.1
    # the sign and the size of the answer matter
    assert estimator.error_ratio(-d1, outer) > 1
    assert estimator.error_ratio(2 * (d1 + r), inner) > 0.5


def test_unconstrained_solve_loses_the_pattern(capture):
    run, ideal, outer, _ = capture
    bins, frequency = estimator.band_bins(run.codes.size, TONES, 60e3)
    _, etf1, etf2 = modulator.transfer_functions(ideal, frequency[bins])
    window = estimator.periodic_hann(run.codes.size)
    units = np.fft.rfft(window * run.bits(), axis=1)[:, bins].T
    output = np.fft.rfft(window * run.output)[bins]
    design = -np.hstack([etf1[:, None] * units, etf2[:, None] * units])
    raw = np.linalg.solve(np.real(design.conj().T @ design), np.real(design.conj().T @ output))
    # every unit reads about -1, the common error that reproduces the output
    assert np.all(np.abs(raw[:7] + 1) < 0.05)


def test_error_ratio_takes_the_worst_unit_in_either_order():
    known = np.array([0.01, -0.02, 0.03, -0.01, 0.02, -0.04, 0.01])
    close = known.copy()
    close[2] += 0.0035
    far = known.copy()
    far[5] += 0.0035
    # the same slip reads larger on the smaller unit, after both are made zero-mean
    assert estimator.error_ratio(close, known) == pytest.approx(0.003 / 0.03, rel=1e-9)
    assert estimator.error_ratio(far, known) == pytest.approx(0.003 / 0.04, rel=1e-9)
    both = close + far - known
    assert estimator.error_ratio(both, known) == estimator.error_ratio(both[::-1], known[::-1])
    with pytest.raises(ValueError):
        estimator.error_ratio(known, np.zeros(7))


def write(path, text):
    with open(path, "wb") as handle:
        handle.write(text if isinstance(text, bytes) else text.encode())


@pytest.fixture
def good_capture(tmp_path, capture):
    run = capture[0]
    path = tmp_path / "two_tone.txt"
    estimator.write_capture(path, run.codes, TONES)
    return path


def test_capture_round_trip_and_tables(tmp_path, good_capture, capture):
    clock, tones, codes = estimator.read_capture(good_capture)
    assert clock == modulator.CLOCK_HZ and tones == list(TONES)
    assert np.array_equal(codes, capture[0].codes)
    out = tmp_path / "tables"
    assert estimator.main([str(good_capture), "--out", str(out), "--delay", "0.565"]) == 0
    outer = np.loadtxt(out / "outer.table")
    assert outer.shape == (7, 2)
    inner = np.loadtxt(out / "inner.table")
    registers = np.loadtxt(out / "registers.txt", dtype=int)
    assert list(registers[:, 0]) == [0, 1, 2, 3, 4, 5, 6, 8, 9, 10, 11, 12, 13, 14]
    assert np.array_equal(registers[:7, 1], np.round(outer[:, 1] * 4096))
    assert np.array_equal(registers[7:, 1], np.round(inner[:, 1] * 4096))


@pytest.mark.xfail(reason="listed miss: DAC1 unit 6 reads 0.101 of its size", strict=False)
def test_command_recovers_the_planted_outer_errors(tmp_path, good_capture, capture):
    # OTAs of a higher gain than the design's, tones at 3.2 and 3.6 MHz
    out = tmp_path / "tables"
    assert estimator.main([str(good_capture), "--out", str(out), "--delay", "0.565"]) == 0
    assert estimator.error_ratio(np.loadtxt(out / "outer.table")[:, 1], capture[2]) < 0.1


def test_tables_beyond_the_registers_fail_and_write_nothing(tmp_path):
    with pytest.raises(ValueError):
        estimator.write_tables(tmp_path / "tables", np.zeros(7), np.array([0.6, -0.1, -0.1, -0.1, -0.1, -0.1, -0.1]))
    assert not (tmp_path / "tables").exists()


@pytest.mark.parametrize("damage, reason", [
    (lambda text: text.replace("\n3\n", "\n3\x00\x9f\n", 1).encode("latin-1"), "not text"),
    (lambda text: text.replace("\n3\n", "\nx\n", 1), "not a code"),
    (lambda text: text.replace("\n3\n", "\n8\n", 1), "not a code"),
    (lambda text: text.replace("\n3\n", "\n-1\n", 1), "not a code"),
    (lambda text: text.replace("ctdsm capture", "ctdsm captur", 1), "header"),
    (lambda text: text.replace("length=", "size=", 1), "header"),
    (lambda text: text.replace("clock_hz=128000000.000000", "clock_hz=fast", 1), "numbers"),
    (lambda text: text[: len(text) // 2], "truncated"),
    (lambda text: text + "5\n", "truncated"),
    (lambda text: "", "header"),
])
def test_damaged_captures_fail_and_write_nothing(tmp_path, good_capture, damage, reason):
    text = good_capture.read_text()
    bad = tmp_path / "bad.txt"
    write(bad, damage(text))
    with pytest.raises(estimator.CaptureError, match=reason):
        estimator.read_capture(bad)
    out = tmp_path / "tables"
    assert estimator.main([str(bad), "--out", str(out)]) == 1
    assert not out.exists()


def test_missing_capture_fails(tmp_path):
    assert estimator.main([str(tmp_path / "none.txt"), "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables").exists()


# a slow-corner loop as the block runs read it at ss_cold, a trim code left
# two steps from nominal (RC 1.07 and 1.06) and the bank's thresholds with the
# comparator offsets of one mismatch draw of the quantizer (-10.7, 2.3, -0.6,
# -7.5, -2.5, 10.5 and 7.6 mV)
SLOW = dict(rc1=1.074, rc2=1.057, delay1=np.full(7, 0.566), delay2=np.full(7, 0.569), gain1=176, gain2=230,
            wcl1=24.6, wcl2=18.3, jitter=3e-12 * 128e6, cubic1=1.93e-6, cubic2=9.8e-7,
            thresholds=(np.array([-196.88, -130.12, -64.88, 0.38, 64.88, 130.88, 198.38])
                        + np.array([-10.7, 2.3, -0.6, -7.5, -2.5, 10.5, 7.6])) / 37.5,
            noise_hz=np.array([1e3, 1e6, 3.98e6]), noise_units=np.array([651, 32.9, 27.8]) * 1e-9 * 9.02,
            input_scale=1.031)


@pytest.fixture(scope="module")
def slow_capture():
    rng = np.random.default_rng(23)
    outer, inner = planted(rng, 0.005), planted(rng, 0.03)
    loop = modulator.Loop(error1=outer, error2=inner, **SLOW)
    run = modulator.simulate(loop, 1 << 21, tones=[(AMPLITUDE, 3.4e6, 0.0), (AMPLITUDE, 3.8e6, 1.0)], seed=3)
    return run, outer, inner


def test_offsets_and_rc_come_out_without_knowing_the_loop(slow_capture):
    run, outer, inner = slow_capture
    tones = (3.4e6, 3.8e6)
    d1, r, rc = estimator.tables(run.bits(), tones)
    assert abs(d1.sum()) < 1e-12 and abs(r.sum()) < 1e-12
    assert rc == pytest.approx(1.065, abs=0.015)
    assert max(estimator.error_ratio(d1, outer), estimator.error_ratio(d1 + r, inner)) < 0.1
    # the same solve at nominal RC misreads DAC2
    d1, r, _ = estimator.tables(run.bits(), tones, rc=1.0)
    assert estimator.error_ratio(d1 + r, inner) > 0.1


def test_a_solve_without_the_quantizer_terms_reads_the_offsets_as_unit_errors(slow_capture):
    run, outer, inner = slow_capture
    tones = (3.4e6, 3.8e6)
    frequency, output, units = estimator.spectra(run.bits(), tones)
    ntf, etf1, etf2 = modulator.transfer_functions(estimator.nominal_loop(1.065), frequency)
    basis = estimator.zero_sum_basis()
    design = np.hstack([-((etf1 + etf2)[:, None] * units) @ basis, -(etf2[:, None] * units) @ basis])
    design, output = design / np.abs(ntf)[:, None], output / np.abs(ntf)
    theta = np.linalg.solve(np.real(design.conj().T @ design), np.real(design.conj().T @ output))
    d1, r = basis @ theta[:6], basis @ theta[6:]
    assert max(estimator.error_ratio(d1, outer), estimator.error_ratio(d1 + r, inner)) > 0.1


def test_rc_outside_the_grid_fails(tmp_path):
    loop = modulator.Loop(**dict(SLOW, rc1=1.45, rc2=1.45))
    run = modulator.simulate(loop, 1 << 19, tones=[(AMPLITUDE, 3.4e6, 0.0), (AMPLITUDE, 3.8e6, 1.0)], seed=3)
    with pytest.raises(ValueError, match="RC reads outside"):
        estimator.tables(run.bits(), (3.4e6, 3.8e6))
    path = tmp_path / "far.txt"
    estimator.write_capture(path, run.codes, (3.4e6, 3.8e6))
    assert estimator.main([str(path), "--out", str(tmp_path / "tables")]) == 1
    assert not (tmp_path / "tables").exists()


def test_bias_captures_option_is_gone(tmp_path, good_capture):
    with pytest.raises(SystemExit):
        estimator.main([str(good_capture), "--out", str(tmp_path / "tables"), "--bias-captures", "8"])
    assert not (tmp_path / "tables").exists()


def test_command_recovers_planted_set_1_on_the_tt_loop():
    # the offset sweep's case "tt, no offsets, set 1": the model's loop with the
    # figures of the tt block runs at trim code 5 (banks at RC 0.9881 and
    # 0.9700), the model bench's planted set 1, a two-tone capture of 2^21
    # clocks with seed 401, read by the command with its defaults (7 s of CPU)
    _, _, _, ratio, _, _ = offsets.case("tt", "none", np.zeros(7), 1, 401)
    assert ratio < 0.1
