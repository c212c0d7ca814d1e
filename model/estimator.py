"""Frequency-mask estimator of the unit errors of both DACs.

It follows the frequency-domain mask-based calibration of the outer and inner
DACs (section IV of that paper).  The output v and every unit's bit x_j of a
band-edge two-tone capture are Hann-windowed and transformed.  In the band,

    V = STF Vin + NTF Q - ETF1 sum d1_j X_j - ETF2 sum d2_j X_j,

so after a signal-void mask on the tones (applied to V and to every X_j) the
unit errors are the least-squares solution of V = A theta.  The rows are
whitened by 1/|NTF|, so that the shaped noise at the band edge does not
dominate.  Because v = sum x_j and ETF1 + ETF2 = 1 - NTF, an error common to
every unit reproduces the whole in-band output, so the solve is made in the
zero-sum subspace of each DAC, with unknowns d1_j and r_j = d2_j - d1_j.
"""

import argparse
import os
import sys
import tempfile

import numpy as np

from . import correction, modulator, trim

UNITS = modulator.UNITS


def zero_sum_basis(size=UNITS):
    """Orthonormal columns spanning the vectors that sum to zero."""
    ones = np.ones((size, 1)) / np.sqrt(size)
    full, _ = np.linalg.qr(np.hstack([ones, np.eye(size)[:, : size - 1]]))
    return full[:, 1:]


def periodic_hann(length):
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(length) / length)


def band_bins(length, tones_hz, void_hz, clock_hz=modulator.CLOCK_HZ, band_hz=modulator.BAND_HZ):
    """In-band FFT bins outside the signal void around DC and each tone."""
    frequency = np.arange(length // 2 + 1) * clock_hz / length
    keep = (frequency <= band_hz) & (frequency > void_hz)
    for tone in tones_hz:
        keep &= np.abs(frequency - tone) > void_hz
    return np.nonzero(keep)[0], frequency


def estimate(bits, tones_hz, loop, void_hz=60e3, whiten=True):
    """d1 and r = d2 - d1 of every unit, each summing to zero."""
    bits = np.asarray(bits, float)
    if bits.ndim != 2 or bits.shape[0] != UNITS:
        raise ValueError("bits must have one row for each of the seven units")
    length = bits.shape[1]
    bins, frequency = band_bins(length, tones_hz, void_hz)
    if len(bins) < 4 * UNITS:
        raise ValueError("capture too short for the band and the signal void")
    window = periodic_hann(length)
    output = np.fft.rfft(window * bits.sum(axis=0))[bins]
    units = np.fft.rfft(window * bits, axis=1)[:, bins].T
    ntf, etf1, etf2 = modulator.transfer_functions(loop, frequency[bins])
    basis = zero_sum_basis()
    outer = -((etf1 + etf2)[:, None] * units) @ basis
    inner = -(etf2[:, None] * units) @ basis
    design = np.hstack([outer, inner])
    if whiten:
        weight = 1 / np.abs(ntf)
        design = design * weight[:, None]
        output = output * weight
    normal = np.real(design.conj().T @ design)
    right = np.real(design.conj().T @ output)
    theta = np.linalg.solve(normal, right)
    return basis @ theta[: UNITS - 1], basis @ theta[UNITS - 1:]


def debiased(bits, tones_hz, loop, level_dbfs, void_hz=60e3, captures=4, seed=0):
    """d1 and r of every unit, with the estimator's own bias taken out.

    The least-squares solve is biased: on the model, the comparator offsets
    and the integrators' cubic error each put up to 5e-4 on the units, and
    at the slow corners the bias dominated the estimate's noise.  The loop
    model is run with the first estimate as its unit errors,
    on the same tones and length with other tone phases and noise, and the
    mean amount by which the estimator misreads those known errors is taken
    off the first estimate."""
    bits = np.asarray(bits, float)
    outer, inner = estimate(bits, tones_hz, loop, void_hz)
    amplitude = UNITS * 10 ** (level_dbfs / 20)
    guess = loop.copy(error1=outer, error2=outer + inner)
    rng = np.random.default_rng([seed, 23])
    miss_outer = np.zeros(UNITS)
    miss_inner = np.zeros(UNITS)
    for index in range(captures):
        phases = rng.uniform(0, 2 * np.pi, len(tones_hz))
        tones = [(amplitude, hz, phase) for hz, phase in zip(tones_hz, phases)]
        run = modulator.simulate(guess, bits.shape[1], tones=tones, seed=int(rng.integers(1 << 30)))
        model_outer, model_inner = estimate(run.bits(), tones_hz, loop, void_hz)
        miss_outer += (model_outer - outer) / captures
        miss_inner += (model_inner - inner) / captures
    return outer - miss_outer, inner - miss_inner


def nominal_loop(rc=1.0, delay=0.54):
    """The loop as the offline tools know it: its RC, its DAC delay and the OTAs at tt."""
    return modulator.Loop(rc1=rc, rc2=rc, delay1=np.full(UNITS, delay), delay2=np.full(UNITS, delay),
                          gain1=trim.OTA1_GAIN, gain2=trim.OTA2_GAIN, wcl1=trim.OTA1_POLE,
                          wcl2=trim.OTA2_POLE)


def tables(bits, tones_hz, rc=1.0, delay=0.54, void_hz=60e3):
    """Outer and inner tables of a capture, as the command makes them."""
    return estimate(bits, tones_hz, nominal_loop(rc, delay), void_hz=void_hz)


def error_ratio(estimated, known):
    """Worst |estimate - known| / |known| over the units, both zero-mean."""
    known = np.asarray(known, float) - np.mean(known)
    estimated = np.asarray(estimated, float) - np.mean(estimated)
    if np.any(known == 0):
        raise ValueError("a known unit error of zero has no ratio")
    return float(np.max(np.abs(estimated - known) / np.abs(known)))


# capture files

def write_capture(path, codes, tones_hz, clock_hz=modulator.CLOCK_HZ):
    codes = np.asarray(codes)
    with open(path, "w") as handle:
        tones = ",".join(f"{tone:.6f}" for tone in tones_hz)
        handle.write(f"ctdsm capture clock_hz={clock_hz:.6f} tones_hz={tones} length={len(codes)}\n")
        handle.write("\n".join(str(int(code)) for code in codes))
        handle.write("\n")


class CaptureError(ValueError):
    pass


def read_capture(path):
    """(clock_hz, tones_hz, codes) of a capture file, or CaptureError."""
    try:
        with open(path, "rb") as handle:
            raw = handle.read()
    except OSError as error:
        raise CaptureError(f"{path}: {error.strerror}") from None
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise CaptureError(f"{path}: bytes that are not text") from None
    lines = text.split("\n")
    header = lines[0].split()
    fields = dict(item.split("=", 1) for item in header[2:] if "=" in item)
    if header[:2] != ["ctdsm", "capture"] or set(fields) != {"clock_hz", "tones_hz", "length"} \
            or len(header) != 5:
        raise CaptureError(f"{path}: header must read 'ctdsm capture clock_hz=F tones_hz=F,F length=N'")
    try:
        clock_hz = float(fields["clock_hz"])
        tones_hz = [float(tone) for tone in fields["tones_hz"].split(",")]
        length = int(fields["length"])
    except ValueError:
        raise CaptureError(f"{path}: header values are not numbers") from None
    if clock_hz <= 0 or length <= 0 or any(not 0 < tone < clock_hz / 2 for tone in tones_hz):
        raise CaptureError(f"{path}: header values out of range")
    body = lines[1:]
    if body and body[-1] == "":
        body = body[:-1]
    if len(body) != length:
        raise CaptureError(f"{path}: {len(body)} codes where the header gives {length} (truncated?)")
    codes = np.empty(length, dtype=np.int8)
    for number, line in enumerate(body, start=2):
        if len(line) != 1 or line not in "01234567":
            raise CaptureError(f"{path}: line {number} is {line[:20]!r}, not a code from 0 to 7")
        codes[number - 2] = ord(line) - 48
    return clock_hz, tones_hz, codes


def bits_of(codes):
    codes = np.asarray(codes)
    return np.where(codes[None, :] > np.arange(UNITS)[:, None], 1.0, -1.0)


def write_tables(folder, outer, inner):
    """Outer table E1 (d1_j) and inner table Er (r_j), in units of one DAC
    unit, and the register words of both for dsm_cal, one address and word a
    line."""
    words = {0: correction.table_words(outer), 8: correction.table_words(inner)}
    os.makedirs(folder, exist_ok=True)
    files = {"outer.table": [f"{unit} {value:+.9f}" for unit, value in enumerate(outer)],
             "inner.table": [f"{unit} {value:+.9f}" for unit, value in enumerate(inner)],
             "registers.txt": [f"{base + unit} {int(word)}" for base, table in words.items()
                               for unit, word in enumerate(table)]}
    for name, lines in files.items():
        with tempfile.NamedTemporaryFile("w", dir=folder, delete=False) as handle:
            handle.write("\n".join(lines) + "\n")
        os.replace(handle.name, os.path.join(folder, name))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.estimator",
                                     description="unit errors of both DACs from a two-tone capture")
    parser.add_argument("capture")
    parser.add_argument("--out", required=True,
                        help="folder for outer.table, inner.table and registers.txt")
    parser.add_argument("--rc", type=float, default=1.0, help="RC of both integrators over nominal")
    parser.add_argument("--delay", type=float, default=0.54, help="DAC delay in clocks")
    parser.add_argument("--void-hz", type=float, default=60e3)
    parser.add_argument("--level-dbfs", type=float, default=-10.0, help="level of each tone")
    parser.add_argument("--bias-captures", type=int, default=0,
                        help="model captures of the loop given by --rc and --delay that measure "
                             "the estimator's bias; only as good as that loop, so none by default")
    args = parser.parse_args(argv)
    try:
        clock_hz, tones_hz, codes = read_capture(args.capture)
    except CaptureError as error:
        print(f"model.estimator: {error}", file=sys.stderr)
        return 1
    if abs(clock_hz - modulator.CLOCK_HZ) > 1:
        print(f"model.estimator: {args.capture}: clock {clock_hz} Hz, the model runs at "
              f"{modulator.CLOCK_HZ} Hz", file=sys.stderr)
        return 1
    loop = nominal_loop(args.rc, args.delay)
    try:
        if args.bias_captures > 0:
            outer, inner = debiased(bits_of(codes), tones_hz, loop, args.level_dbfs,
                                    void_hz=args.void_hz, captures=args.bias_captures)
        else:
            outer, inner = tables(bits_of(codes), tones_hz, args.rc, args.delay, void_hz=args.void_hz)
    except ValueError as error:
        print(f"model.estimator: {args.capture}: {error}", file=sys.stderr)
        return 1
    try:
        write_tables(args.out, outer, inner)
    except ValueError as error:
        print(f"model.estimator: {args.capture}: {error}", file=sys.stderr)
        return 1
    for unit in range(UNITS):
        print(f"unit {unit}: d1 {outer[unit]:+.6f} r {inner[unit]:+.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
