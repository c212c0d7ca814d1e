import numpy as np
import pytest

from measure import loop, post, spectrum, waveform

CLOCK = 128e6


def quantized_sine(count, tone_hz, amplitude, noise, seed=1):
    rng = np.random.default_rng(seed)
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_hz / CLOCK * n) + noise * rng.standard_normal(count)


# sine fit over a short record

def test_sine_fit_known_snr():
    # white noise of sigma s: in-band share 4/64 of s^2, signal A^2/2
    record = quantized_sine(192 * 64, 2e6, 1.0, 0.1)
    expected = 10 * np.log10(0.5 / (0.01 * 4e6 / 64e6))
    assert spectrum.sine_fit_sndr(record, 2e6, CLOCK, 4e6) == pytest.approx(expected, abs=0.5)


def test_sine_fit_halved_amplitude_loses_6db():
    full = spectrum.sine_fit_sndr(quantized_sine(192, 2e6, 1.0, 0.05), 2e6, CLOCK, 4e6)
    half = spectrum.sine_fit_sndr(quantized_sine(192, 2e6, 0.5, 0.05), 2e6, CLOCK, 4e6)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_sine_fit_ignores_offset_and_phase():
    base = quantized_sine(192, 2e6, 1.0, 0.05)
    n = np.arange(192)
    shifted = np.sin(2 * np.pi * 2e6 / CLOCK * n + 1.0) + 0.3 + (base - np.sin(2 * np.pi * 2e6 / CLOCK * n))
    assert spectrum.sine_fit_sndr(shifted, 2e6, CLOCK, 4e6) == pytest.approx(
        spectrum.sine_fit_sndr(base, 2e6, CLOCK, 4e6), abs=0.2)


def test_sine_fit_counts_only_the_band():
    n = np.arange(192)
    tone = np.sin(2 * np.pi * 2e6 / CLOCK * n)
    inband = tone + 0.01 * np.sin(2 * np.pi * 3e6 / CLOCK * n)
    outband = tone + 0.01 * np.sin(2 * np.pi * 30e6 / CLOCK * n) + 1e-6 * np.cos(2 * np.pi * 3e6 / CLOCK * n)
    # an off-bin spur leaks a little under the window, so this one reads 39 dB
    assert spectrum.sine_fit_sndr(inband, 2e6, CLOCK, 4e6) == pytest.approx(40, abs=1.5)
    assert spectrum.sine_fit_sndr(outband, 2e6, CLOCK, 4e6) > 80


@pytest.mark.parametrize("record", [[], [1.0] * 5, [0.0, np.nan] * 50, [[1.0, 2.0]] * 20])
def test_sine_fit_refuses_bad_records(record):
    with pytest.raises(ValueError):
        spectrum.sine_fit_sndr(record, 2e6, CLOCK, 4e6)


# Hann spectrum of a coherent record

def test_hann_known_snr():
    # 26 noise bins of 512 carry that share of the noise; averaged over seeds
    readings = [spectrum.hann_sndr(quantized_sine(1024, 1e6, 1.0, 0.01, seed), 8, 32)[0] for seed in range(20)]
    expected = 10 * np.log10(0.5 / (1e-4 * 26 / 512))
    assert np.mean(readings) == pytest.approx(expected, abs=0.5)


def test_hann_ignores_dc_and_out_of_band():
    n = np.arange(1024)
    tone = np.sin(2 * np.pi * 8 * n / 1024)
    clean = tone + 0.001 * np.sin(2 * np.pi * 20 * n / 1024)
    polluted = clean + 0.5 + 0.3 * np.sin(2 * np.pi * 300 * n / 1024)
    assert spectrum.hann_sndr(polluted, 8, 32)[0] == pytest.approx(spectrum.hann_sndr(clean, 8, 32)[0], abs=0.01)
    assert spectrum.hann_sndr(clean, 8, 32)[0] == pytest.approx(60, abs=0.01)


def test_hann_counts_a_spur_beside_the_guard():
    n = np.arange(1024)
    tone = np.sin(2 * np.pi * 8 * n / 1024)
    near = tone + 0.01 * np.sin(2 * np.pi * 12 * n / 1024)
    assert spectrum.hann_sndr(near, 8, 32)[0] == pytest.approx(40, abs=0.01)


@pytest.mark.parametrize("record", [[], [0.5] * 10, [np.inf] + [0.0] * 1023])
def test_hann_refuses_bad_records(record):
    with pytest.raises(ValueError):
        spectrum.hann_sndr(record, 8, 32)


@pytest.mark.parametrize("tone_bin,band_bin", [(3, 32), (31, 32), (8, 600)])
def test_hann_refuses_a_tone_or_band_that_does_not_fit(tone_bin, band_bin):
    with pytest.raises(ValueError):
        spectrum.hann_sndr(quantized_sine(1024, 1e6, 1.0, 0.01), tone_bin, band_bin)


# lowpass and rectangular window over a coherent record

def test_lowpass_known_snr():
    # 4224 clocks leave 4096 after the filter; bins 0 to 128 are 129 of 128 in the band
    readings = [spectrum.filtered_sndr(quantized_sine(4224, 1e6, 1.0, 0.01, seed), 1e6, CLOCK, 4e6)[0]
                for seed in range(8)]
    expected = 10 * np.log10(0.5 / (1e-4 * 4 / 64)) - 10 * np.log10(129 / 128)
    assert np.mean(readings) == pytest.approx(expected, abs=0.3)


def test_lowpass_halved_amplitude_loses_6db():
    n = np.arange(640)
    noise = quantized_sine(640, 1e6, 0.0, 0.01)
    full = spectrum.filtered_sndr(np.sin(2 * np.pi * n / 128) + noise, 1e6, CLOCK, 4e6)[0]
    half = spectrum.filtered_sndr(0.5 * np.sin(2 * np.pi * n / 128) + noise, 1e6, CLOCK, 4e6)[0]
    assert full - half == pytest.approx(6.02, abs=0.01)


def test_lowpass_ignores_dc_and_out_of_band():
    n = np.arange(640)
    clean = np.sin(2 * np.pi * n / 128) + 0.001 * np.sin(2 * np.pi * 3e6 / CLOCK * n)
    polluted = clean + 0.5 + 0.3 * np.sin(2 * np.pi * 30e6 / CLOCK * n) + 0.3 * np.sin(2 * np.pi * 4.25e6 / CLOCK * n)
    assert spectrum.filtered_sndr(clean, 1e6, CLOCK, 4e6)[0] == pytest.approx(60, abs=0.01)
    assert spectrum.filtered_sndr(polluted, 1e6, CLOCK, 4e6)[0] == pytest.approx(60, abs=0.01)


@pytest.mark.parametrize("spur_hz,expected", [
    (4e6, 40.0),                          # the band edge bin
    (0.75e6, 40 - 10 * np.log10(1.5)),    # beside the tone, so it also fills half the tone's bin
    (0.25e6, 40 - 10 * np.log10(2)),      # bin 1, which also stands in for DC
])
def test_lowpass_counts_spurs_by_their_bins(spur_hz, expected):
    n = np.arange(640)
    record = np.sin(2 * np.pi * n / 128) + 0.01 * np.sin(2 * np.pi * spur_hz / CLOCK * n)
    assert spectrum.filtered_sndr(record, 1e6, CLOCK, 4e6)[0] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("record", [[], [0.5] * 100, [np.inf] + [0.0] * 639, [[1.0, 2.0]] * 320])
def test_lowpass_refuses_bad_records(record):
    with pytest.raises(ValueError):
        spectrum.filtered_sndr(record, 1e6, CLOCK, 4e6)


@pytest.mark.parametrize("count,tone_hz", [(600, 1e6), (640, 0.25e6), (640, 4e6), (640, 6e6)])
def test_lowpass_refuses_a_tone_off_the_bins_or_out_of_band(count, tone_hz):
    with pytest.raises(ValueError):
        spectrum.filtered_sndr(quantized_sine(count, 1e6, 1.0, 0.01), tone_hz, CLOCK, 4e6)


# loop gain and margins

def one_pole_loop(frequency, dc_gain, poles):
    s = 2j * np.pi * frequency
    gain = dc_gain * np.ones_like(s)
    for pole in poles:
        gain = gain / (1 + s / (2 * np.pi * pole))
    return gain


def test_margins_two_pole_loop():
    # T = A / ((1 + s/p1)(1 + s/p2)); crossing near A p1, phase margin from p2
    frequency = np.logspace(3, 11, 801)
    gain = one_pole_loop(frequency, 1000, [0.5e6, 1e9])
    ugf, pm = loop.margins(frequency, gain)
    f = 2 * np.pi * frequency
    exact = frequency[np.argmin(abs(np.abs(gain) - 1))]
    assert ugf == pytest.approx(exact, rel=0.02)
    expected_pm = 180 - np.degrees(np.arctan(ugf / 0.5e6) + np.arctan(ugf / 1e9))
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert 55 < pm < 70


def test_margins_unstable_loop_is_negative():
    frequency = np.logspace(3, 11, 801)
    gain = one_pole_loop(frequency, 1e4, [1e6, 1e8, 1e8])
    _, pm = loop.margins(frequency, gain)
    assert pm < 0


@pytest.mark.parametrize("phase,worst_first", [
    ([-100, -150, -150, -100, -100, -110, -110], True),
    ([-100, -110, -110, -100, -100, -150, -150], False),
])
def test_margins_take_the_worst_crossing_in_either_order(phase, worst_first):
    # three crossings (down, up, down) at 55 and 75 degrees; the last one sets ugf
    frequency = np.array([1e6, 1e7, 2e7, 1e8, 2e8, 2e9, 4e9])
    magnitude = np.array([10, 0.1, 0.1, 10, 10, 0.1, 0.1])
    gain = magnitude * np.exp(1j * np.radians(phase))
    ugf, pm = loop.margins(frequency, gain)
    assert pm == pytest.approx(55, abs=1e-6)
    assert ugf == pytest.approx(np.sqrt(2e8 * 2e9), rel=1e-6)


def test_tian_recovers_a_known_return_ratio():
    # driver -1000 through 1 kOhm, load 2 kOhm, divider 3k/1k: return ratio 142.857,
    # and the two injection ratios that a bench reads across the break
    assert loop.tian_loop_gain(250.75, 334.6666667).real == pytest.approx(142.857, rel=1e-5)


def test_tian_swapped_injection_sign_is_caught():
    assert loop.tian_loop_gain(-250.75, 334.6666667).real != pytest.approx(142.857, rel=0.1)


def test_low_frequency_gain():
    assert loop.low_frequency_gain_db([316.2278 + 0j, 1]) == pytest.approx(50, abs=1e-3)
    with pytest.raises(ValueError):
        loop.low_frequency_gain_db([])


@pytest.mark.parametrize("frequency,gain", [
    ([1, 2], [10, 0.1]),
    ([1, 2, 3], [10, 0.1]),
    ([3, 2, 1], [10, 1, 0.1]),
    ([1, 2, 3], [10, np.nan, 0.1]),
    ([1, 2, 3], [10, 5, 2]),
])
def test_margins_refuse_bad_sweeps(frequency, gain):
    with pytest.raises(ValueError):
        loop.margins(frequency, gain)


# waveforms

def test_peak_differential_both_signs_and_orders():
    time = np.linspace(0, 1, 5)
    p = np.array([0.6, 0.8, 0.6, 0.5, 0.6])
    n = np.array([0.6, 0.4, 0.6, 0.9, 0.6])
    assert waveform.peak_differential(time, p, n) == pytest.approx(0.4)
    assert waveform.peak_differential(time, n, p) == pytest.approx(0.4)
    assert waveform.peak_differential(time, p[::-1], n[::-1]) == pytest.approx(0.4)


def test_average_power_on_a_nonuniform_grid():
    # 1.2 V source delivering 1 mA for the first half and 3 mA for the second: 2.4 mW
    time = np.array([0, 0.1, 0.5, 0.5, 0.7, 1.0])
    current = np.array([-1e-3, -1e-3, -1e-3, -3e-3, -3e-3, -3e-3])
    power = waveform.average_power(time, np.full(6, 1.2), current, 0, 1)
    assert power == pytest.approx(2.4e-3, rel=1e-9)
    assert waveform.average_power(time, np.full(6, 1.2), -current, 0, 1) == pytest.approx(-2.4e-3)


def test_average_power_window_must_lie_in_the_record():
    with pytest.raises(ValueError):
        waveform.average_power([0, 1], [1, 1], [0, 0], 0.5, 2)


def test_rising_edges():
    time = np.linspace(0, 4, 401)
    clock = np.where((time % 1) >= 0.5, 1.2, 0.0)
    edges = waveform.rising_edges(time, clock)
    assert edges == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=0.011)
    with pytest.raises(ValueError):
        waveform.rising_edges(time, np.zeros_like(time))


# reading ngspice data

def test_read_wrdata(tmp_path):
    path = tmp_path / "a.dat"
    path.write_text(" frequency tv tv x\n 1 2 3 4\n 10 5 6 7\n")
    vectors = post.read_wrdata(path)
    assert vectors["tv"] == pytest.approx([2 + 3j, 5 + 6j])
    assert vectors["x"] == pytest.approx([4, 7])


@pytest.mark.parametrize("text", ["", " frequency tv\n", " time x\n 1 2\n 3\n", " time x\n 1 abc\n"])
def test_read_wrdata_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "a.dat"
    path.write_text(text)
    with pytest.raises(ValueError):
        post.read_wrdata(path)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        post.main(["mod_tt"])


# whole-modulator post-processing on a synthetic run

def synthetic_run(codes, period=7.8125e-9, points=40):
    """Clock rising at (k + 1/2) T; D holds code k from the falling edge after
    its rising edge to the next falling edge, as the retiming flip-flops do."""
    clocks = len(codes) + 1
    time = np.arange(clocks * points) * period / points
    phase = (time / period) % 1
    clock = np.where(phase >= 0.5, 1.2, 0.0)
    # falling edge k + 1 (time (k + 1) T) puts out the decision of rising edge k
    held = np.floor(time / period).astype(int) - 1
    vectors = {"time": time, "clk": clock}
    for j in range(7):
        bits = np.array([(c + 7) // 2 > j for c in codes], dtype=float) * 1.2
        vectors[f"d{j}"] = np.where(held >= 0, bits[np.clip(held, 0, len(codes) - 1)], 0.0)
    return vectors


def test_output_codes_reads_each_decision_once_in_order():
    codes = [-7, -5, 1, 3, 7, -1, 5, -3]
    _, read = post.output_codes(synthetic_run(codes))
    assert list(read) == codes[:len(read)]
    assert len(read) == len(codes)


def test_loop200_figures_on_a_known_run():
    count = 232
    n = np.arange(count)
    tone = 3.5 * np.sin(2 * np.pi * 2e6 / CLOCK * n)
    dither = np.random.default_rng(5).uniform(-1, 1, count)
    codes = [int(2 * np.clip(np.round((x - 1 + d) / 2), -4, 3) + 1) for x, d in zip(tone, dither)]
    vectors = synthetic_run(codes)
    time = vectors["time"]
    # int1 peaks at 0.3 V in the record and 1.1 V at start-up; int2 at 0.25 V
    ramp = np.where(time < 20e-9, 1.1, 0.3 * np.sin(2 * np.pi * 2e6 * time))
    vectors.update(x1p=0.6 + ramp / 2, x1n=0.6 - ramp / 2,
                   x2p=0.6 + 0.125 * np.cos(2 * np.pi * 2e6 * time), x2n=0.6 - 0.125 * np.cos(2 * np.pi * 2e6 * time))
    # 2.5 mA from VDD at 1.2 V, 10 uA into VREFN at 0.3 V, the rest idle: 2.997 mW
    for name, volts, amps in (("vdd", 1.2, -2.5e-3), ("vrefp", 0.9, 0), ("vrefn", 0.3, 1e-5), ("vcm", 0.6, 0), ("vbias", 1.2, 0)):
        vectors[f"{name}_v"] = np.full_like(time, volts)
        vectors[f"{name}_i"] = np.full_like(time, amps)
    figures = post.loop200_figures(vectors)
    assert figures["int1_peak_v"] == pytest.approx(0.3, abs=0.002)
    assert figures["int1_startup_peak_v"] == pytest.approx(1.1)
    assert figures["int2_peak_v"] == pytest.approx(0.25, abs=0.001)
    assert figures["power_mw"] == pytest.approx(2.997, rel=1e-6)
    expected = spectrum.sine_fit_sndr(np.array(codes[-192:], dtype=float), 2e6, CLOCK, 4e6)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-9)
    assert 10 < figures["sndr_db"] < 40


def test_loop200_figures_need_every_vector():
    vectors = synthetic_run([1] * 232)
    with pytest.raises(ValueError):
        post.loop200_figures(vectors)


def test_mod_tt_figures_on_a_known_run():
    count = 1088
    n = np.arange(count)
    tone = 3.5 * np.sin(2 * np.pi * 8 * n / 1024)
    rng = np.random.default_rng(3)
    codes = [int(2 * np.clip(np.round((x - 1 + rng.uniform(-1, 1)) / 2), -4, 3) + 1) for x in tone]
    figures = post.mod_tt_figures(synthetic_run(codes), record=1024, tone_bin=8)
    expected, _ = spectrum.filtered_sndr(np.array(codes[64:], dtype=float), 1e6, CLOCK, 4e6)
    assert figures["sndr_db"] == pytest.approx(expected, abs=1e-9)


def test_mod_tt_figures_default_record_is_512_clocks_at_bin_4():
    n = np.arange(576)
    tone = 3.5 * np.sin(2 * np.pi * 4 * n / 512)
    dither = np.random.default_rng(4).uniform(-1, 1, n.size)
    codes = [int(2 * np.clip(np.round((x - 1 + d) / 2), -4, 3) + 1) for x, d in zip(tone, dither)]
    expected, _ = spectrum.filtered_sndr(np.array(codes[64:], dtype=float), 1e6, CLOCK, 4e6)
    assert post.mod_tt_figures(synthetic_run(codes))["sndr_db"] == pytest.approx(expected, abs=1e-9)


def test_mod_tt_figures_refuse_a_short_run():
    with pytest.raises(ValueError):
        post.mod_tt_figures(synthetic_run([1, -1] * 250))


def hann_spectrum(samples):
    return np.fft.rfft(samples * spectrum.periodic_hann(samples.size))


def test_tone_figures_read_a_known_spur_and_noise():
    count, tone, band = 1 << 14, 128, 512
    n = np.arange(count)
    rng = np.random.default_rng(4)
    noise = rng.normal(0, 1e-4, count)
    clean = np.sin(2 * np.pi * tone * n / count)
    record = clean + 10 ** (-80 / 20) * np.sin(2 * np.pi * 3 * tone * n / count) + noise
    sndr, sfdr = spectrum.tone_figures(hann_spectrum(record), tone, band)
    assert sfdr == pytest.approx(80.0, abs=0.3)
    # noise of 1e-4 rms over a band of band/(count/2) of Nyquist, and the spur
    expected = 0.5 / (1e-8 * band / (count / 2) + 0.5 * 1e-8)
    assert sndr == pytest.approx(10 * np.log10(expected), abs=0.3)


def test_tone_figures_take_the_larger_spur_in_either_order():
    count, tone, band = 1 << 14, 128, 512
    n = np.arange(count)
    clean = np.sin(2 * np.pi * tone * n / count)
    small = 10 ** (-90 / 20) * np.sin(2 * np.pi * 200 * n / count)
    large = 10 ** (-75 / 20) * np.sin(2 * np.pi * 400 * n / count)
    _, first = spectrum.tone_figures(hann_spectrum(clean + small + large), tone, band)
    swapped = 10 ** (-75 / 20) * np.sin(2 * np.pi * 200 * n / count) + 10 ** (-90 / 20) * np.sin(2 * np.pi * 400 * n / count)
    _, second = spectrum.tone_figures(hann_spectrum(clean + swapped), tone, band)
    assert first == pytest.approx(75.0, abs=0.2) and second == pytest.approx(75.0, abs=0.2)


def test_tone_figures_refuse_a_bad_spectrum():
    good = hann_spectrum(np.sin(2 * np.pi * 128 * np.arange(4096) / 4096) + 1e-6)
    with pytest.raises(ValueError):
        spectrum.tone_figures(np.where(np.arange(good.size) == 7, np.nan, good), 128, 512)
    with pytest.raises(ValueError):
        spectrum.tone_figures(good, 3, 512)
    with pytest.raises(ValueError):
        spectrum.tone_figures(good[:300], 128, 512)
