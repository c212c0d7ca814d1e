"""Bias and spread of the short-record SNDR readings on a long run of the loop model.

    python3 -m tools.shaped_sndr [--rc RC] [--delay D] [--seed S] [--methods ...]

One run of 65536 clocks after settling, -6 dBFS at 1 MHz, sets the truth with a
Hann window over the whole run.  The run is cut into records of 512, 640, 768
and 1024 clocks, and each method reads every record.
"""

import argparse

import numpy as np

from measure import spectrum
from model import loop

CLOCK_HZ = 128e6
BAND_HZ = 4e6
TONE_HZ = 1e6
CLOCKS = 65536
SETTLE = 256
DITHER = 0.1


def hann_filled(samples, tone_bin, band_bin):
    """Hann, guard 1, DC and the tone's bins counted at their nearest noise bins."""
    _, power = spectrum.hann_sndr(samples, tone_bin, band_bin, guard=1)
    signal = np.sum(power[tone_bin - 1:tone_bin + 2])
    noise = (np.sum(power[2:band_bin + 1]) - signal + 2 * power[2]
             + 3 * (power[tone_bin - 2] + power[tone_bin + 2]) / 2)
    return 10 * np.log10(signal / noise)


METHODS = {
    "hann guard 2": lambda record, tone_bin, band_bin: spectrum.hann_sndr(record, tone_bin, band_bin, 2)[0],
    "hann guard 1": lambda record, tone_bin, band_bin: spectrum.hann_sndr(record, tone_bin, band_bin, 1)[0],
    "hann guard 1 filled": hann_filled,
    "lowpass": lambda record, *_: spectrum.filtered_sndr(record, TONE_HZ, CLOCK_HZ, BAND_HZ)[0],
}


def long_run(rc=1.0, delay=0.5, seed=1):
    amplitude = 7 * 10 ** (-6 / 20)
    codes = loop.run(SETTLE + CLOCKS, amplitude, TONE_HZ / CLOCK_HZ, rc, delay, dither=DITHER, seed=seed)
    codes = codes[SETTLE:].astype(float)
    truth, _ = spectrum.hann_sndr(codes, int(CLOCKS * TONE_HZ / CLOCK_HZ), int(CLOCKS * BAND_HZ / CLOCK_HZ))
    return codes, truth


def errors(codes, truth, length, method):
    """Reading minus truth of every whole record of this length, in dB."""
    records = codes[:codes.size // length * length].reshape(-1, length)
    tone_bin = int(round(length * TONE_HZ / CLOCK_HZ))
    band_bin = int(round(length * BAND_HZ / CLOCK_HZ))
    return np.array([METHODS[method](record, tone_bin, band_bin) for record in records]) - truth


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools.shaped_sndr")
    parser.add_argument("--rc", type=float, default=1.0)
    parser.add_argument("--delay", type=float, default=0.5)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--lengths", type=int, nargs="*", default=[512, 640, 768, 1024])
    parser.add_argument("--methods", nargs="*", default=list(METHODS), choices=list(METHODS))
    args = parser.parse_args(argv)

    codes, truth = long_run(args.rc, args.delay, args.seed)
    print(f"rc {args.rc}, delay {args.delay}, seed {args.seed}: truth {truth:.2f} dB over {CLOCKS} clocks")
    print(f"{'length':>6}  {'method':<20} {'records':>7} {'mean':>6} {'min':>6} {'max':>6} {'std':>5}")
    for length in args.lengths:
        for method in args.methods:
            error = errors(codes, truth, length, method)
            print(f"{length:6d}  {method:<20} {error.size:7d} {error.mean():+6.2f} {error.min():+6.2f} "
                  f"{error.max():+6.2f} {error.std():5.2f}")


if __name__ == "__main__":
    main()
