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

The comparator offsets put a sum of the unit bits into the quantization
error, so the solve carries six more unknowns, the terms NTF X_j in the same
subspace.  The command knows nothing of the chip but the capture: its loop
is the design's at tt, and its RC is read from the capture as the RC where
the solve fits best, mapped to int1's RC through the reading that
model.rcread measures on the design's own loop.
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


def spectra(bits, tones_hz, void_hz=60e3):
    """In-band frequencies, output V and unit bits X_j (one column a unit)."""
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
    return frequency[bins], output, units


def solve(frequency, output, units, loop):
    """d1, r and the misfit -2 log L of the solve at this loop.

    V = STF Vin + NTF (Q + sum b_j X_j) - ETF1 sum d1_j X_j - ETF2 sum d2_j X_j.
    The b_j carry the comparator offsets: an offset moves the mean of the
    quantization error at each code, and any function of the code is a sum
    of its bits, so the error holds sum b_j X_j, shaped by the NTF.  Left out
    of the solve, it reads as unit errors."""
    ntf, etf1, etf2 = modulator.transfer_functions(loop, frequency)
    basis = zero_sum_basis()
    outer = -((etf1 + etf2)[:, None] * units) @ basis
    inner = -(etf2[:, None] * units) @ basis
    quantizer = (ntf[:, None] * units) @ basis
    weight = 1 / np.abs(ntf)
    design = np.hstack([outer, inner, quantizer]) * weight[:, None]
    whitened = output * weight
    normal = np.real(design.conj().T @ design)
    right = np.real(design.conj().T @ whitened)
    theta = np.linalg.solve(normal, right)
    residual = whitened - design @ theta
    # white Q of unknown power behind the NTF
    misfit = len(residual) * np.log(np.mean(np.abs(residual) ** 2)) - 2 * np.sum(np.log(weight))
    return basis @ theta[: UNITS - 1], basis @ theta[UNITS - 1: 2 * UNITS - 2], float(misfit)


def estimate(bits, tones_hz, loop, void_hz=60e3):
    """d1 and r = d2 - d1 of every unit, each summing to zero."""
    outer, inner, _ = solve(*spectra(bits, tones_hz, void_hz), loop)
    return outer, inner


# The RC at which the solve fits best reads the design's own loop at tt
# (noise, cubic error, thresholds and delays of its block runs) low and
# compressed, and near the mean of the two banks.  The solve needs int1's
# RC: DAC2's error reaches the output through ETF2, which in the band goes
# as s RC1, and at the trim code bank 2 sits 1.8 % under bank 1 at tt.  So
# the reading is mapped to RC1: reading = RC_READ_OFFSET + RC_READ_SLOPE rc1,
# from model captures at rc1 0.91 to 1.12 with the banks' ratio at tt
# (python3 -m model.rcread, doc/model.rst).
RC_READ_OFFSET = 0.0826
RC_READ_SLOPE = 0.8889
RC_GRID = np.arange(0.80, 1.25, 0.02)


def rc_reading(frequency, output, units, delay=0.54):
    """The RC over nominal at which the solve's misfit is least."""
    misfits = [solve(frequency, output, units, nominal_loop(rc, delay))[2] for rc in RC_GRID]
    k = int(np.argmin(misfits))
    if k in (0, len(RC_GRID) - 1):
        raise ValueError(f"the capture's RC reads outside {RC_GRID[0]:.2f} to {RC_GRID[-1]:.2f}")
    left, middle, right = misfits[k - 1: k + 2]
    return float(RC_GRID[k] + 0.5 * (left - right) / (left - 2 * middle + right) * (RC_GRID[1] - RC_GRID[0]))


def tables(bits, tones_hz, rc=None, delay=0.54, void_hz=60e3):
    """Outer and inner tables of a capture and the RC they were solved at,
    as the command makes them.  Without rc, the RC is read from the capture,
    since the trim code can leave it several percent from nominal."""
    frequency, output, units = spectra(bits, tones_hz, void_hz)
    if rc is None:
        rc = (rc_reading(frequency, output, units, delay) - RC_READ_OFFSET) / RC_READ_SLOPE
    outer, inner, _ = solve(frequency, output, units, nominal_loop(rc, delay))
    return outer, inner, rc


def nominal_loop(rc=1.0, delay=0.54):
    """The loop as the offline tools know it: its RC, its DAC delay and the OTAs at tt."""
    return modulator.Loop(rc1=rc, rc2=rc, delay1=np.full(UNITS, delay), delay2=np.full(UNITS, delay),
                          gain1=trim.OTA1_GAIN, gain2=trim.OTA2_GAIN, wcl1=trim.OTA1_POLE,
                          wcl2=trim.OTA2_POLE)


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
    parser.add_argument("--rc", type=float,
                        help="RC of both integrators over nominal; read from the capture when not given")
    parser.add_argument("--delay", type=float, default=0.54, help="DAC delay in clocks")
    parser.add_argument("--void-hz", type=float, default=60e3)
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
    try:
        outer, inner, rc = tables(bits_of(codes), tones_hz, args.rc, args.delay, void_hz=args.void_hz)
    except ValueError as error:
        print(f"model.estimator: {args.capture}: {error}", file=sys.stderr)
        return 1
    try:
        write_tables(args.out, outer, inner)
    except ValueError as error:
        print(f"model.estimator: {args.capture}: {error}", file=sys.stderr)
        return 1
    print(f"rc {rc:.4f}")
    for unit in range(UNITS):
        print(f"unit {unit}: d1 {outer[unit]:+.6f} r {inner[unit]:+.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
