"""Signal-to-noise-and-distortion of the modulator output."""

import numpy as np


def periodic_hann(count):
    """Hann window of period count, which leaves an on-bin tone in three bins."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)


def _checked(samples, least):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < least:
        raise ValueError(f"need a record of at least {least} samples, got {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record holds a value that is not a number")
    return samples


def sine_fit_sndr(samples, tone_hz, clock_hz, band_hz):
    """SNDR of a short record from a sine fit at the known tone frequency.

    The fit takes offset, cosine and sine.  The residual is Hann-windowed and
    its power summed from the first bin to the band edge.
    """
    samples = _checked(samples, 16)
    count = samples.size
    n = np.arange(count)
    phase = 2 * np.pi * tone_hz / clock_hz * n
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    signal_power = (coefficients[1] ** 2 + coefficients[2] ** 2) / 2
    residual = samples - basis @ coefficients

    window = periodic_hann(count)
    spectrum = np.fft.rfft(residual * window)
    edge = int(np.floor(band_hz / clock_hz * count))
    if edge < 1:
        raise ValueError("band holds no bin of this record")
    # one-sided power, scaled so that white noise keeps its mean square
    noise_power = 2 * np.sum(np.abs(spectrum[1:edge + 1]) ** 2) / count ** 2 / np.mean(window ** 2)
    if signal_power <= 0 or noise_power <= 0:
        raise ValueError("record gives no signal or no residual")
    return 10 * np.log10(signal_power / noise_power)


def hann_sndr(samples, tone_bin, band_bin, guard=2):
    """SNDR from a Hann-windowed FFT of a coherent record.

    The tone sits on tone_bin.  Its bin and guard bins on each side are
    signal.  DC and its Hann lobe (bins 0 and 1) are left out.  Noise is
    every other bin up to band_bin.
    """
    samples = _checked(samples, 64)
    count = samples.size
    if not (tone_bin - guard >= 2 and tone_bin + guard <= band_bin < count // 2):
        raise ValueError("tone and band do not fit this record")
    window = periodic_hann(count)
    power = np.abs(np.fft.rfft(samples * window)) ** 2
    signal = np.sum(power[tone_bin - guard:tone_bin + guard + 1])
    noise_bins = [k for k in range(2, band_bin + 1) if abs(k - tone_bin) > guard]
    noise = np.sum(power[noise_bins])
    if signal <= 0 or noise <= 0:
        raise ValueError("record gives no signal or no noise")
    return 10 * np.log10(signal / noise), power


def lowpass(taps, cutoff):
    """Blackman-windowed sinc of unity gain at DC, cutoff in cycles per sample."""
    offset = np.arange(taps) - (taps - 1) / 2
    kernel = np.sinc(2 * cutoff * offset) * np.blackman(taps)
    return kernel / kernel.sum()


def filtered_sndr(samples, tone_hz, clock_hz, band_hz, taps=129):
    """SNDR of a coherent record through a lowpass, read with a rectangular window.

    The lowpass cuts off at 1.5 times the band edge and keeps only the outputs
    that have a full history, so the first taps - 1 samples only feed it.  The
    tone must sit on a whole bin of what remains.  Every bin is divided by the
    filter's gain.  DC and the tone's bin are counted as noise at the level of
    their neighbours, and noise is every bin from DC to the band edge.
    """
    samples = _checked(samples, taps + 64)
    kernel = lowpass(taps, 1.5 * band_hz / clock_hz)
    filtered = np.convolve(samples, kernel, mode="valid")
    count = filtered.size
    exact_bin = tone_hz / clock_hz * count
    tone_bin = int(round(exact_bin))
    band_bin = int(np.floor(band_hz / clock_hz * count + 1e-9))
    if abs(exact_bin - tone_bin) > 1e-6:
        raise ValueError(f"tone falls at bin {exact_bin:.3f} of the {count} filtered samples, not on a bin")
    if not 2 <= tone_bin < band_bin < count // 2:
        raise ValueError("tone and band do not fit this record")

    bins = np.arange(band_bin + 1)
    gain = np.abs(np.exp(-2j * np.pi * np.outer(bins, np.arange(taps)) / count) @ kernel)
    power = np.abs(np.fft.rfft(filtered)[:band_bin + 1]) ** 2 / gain ** 2
    signal = power[tone_bin]

    # DC and the tone's bin take their neighbours' level, so a short record does not read high
    noise = np.sum(power[1:]) - signal + power[1] + (power[tone_bin - 1] + power[tone_bin + 1]) / 2
    if signal <= 0 or noise <= 0:
        raise ValueError("record gives no signal or no noise")
    return 10 * np.log10(signal / noise), power


def tone_figures(spectrum, tone_bin, band_bin, guard=2, low_bin=3):
    """SNDR and SFDR in dB from the Hann-windowed FFT of a coherent record.

    The tone's bin and guard bins each side are signal.  Noise and
    distortion are the bins from low_bin to band_bin outside them.  A spur is
    the power of three adjacent bins, so that a tone between bins counts
    whole, and the largest spur clear of the tone's lobe sets the SFDR.
    """
    power = np.abs(np.asarray(spectrum)) ** 2
    if power.ndim != 1 or not np.all(np.isfinite(power)):
        raise ValueError("spectrum must be one finite vector")
    if not (low_bin + 1 <= tone_bin - guard - 2 and tone_bin + guard + 2 <= band_bin < power.size - 1):
        raise ValueError("tone and band do not fit this spectrum")
    signal = np.sum(power[tone_bin - guard:tone_bin + guard + 1])
    bins = np.arange(low_bin, band_bin + 1)
    outside = np.abs(bins - tone_bin) > guard
    noise = np.sum(power[bins[outside]])
    centres = np.arange(low_bin + 1, band_bin)
    centres = centres[np.abs(centres - tone_bin) > guard + 1]
    spurs = power[centres - 1] + power[centres] + power[centres + 1]
    if signal <= 0 or noise <= 0 or spurs.max() <= 0:
        raise ValueError("record gives no signal or no noise")
    return 10 * np.log10(signal / noise), 10 * np.log10(signal / spurs.max())
