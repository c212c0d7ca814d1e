"""Vectors for the correction logic's testbench (rtl/dsm_cal_tb.sv).

    python3 -m model.vectors OUT [--capture-clocks N]

The file holds whitespace-separated integers: the latency and the history of
the logic and the number of sections, then for each section the TRIM code,
the seven outer and seven inner table words, the number of codes, and each
code with the output word that model.correction gives for it.  The first
section's tables come from the estimator on a model capture at tt, with a
planted set of unit errors, and its codes from a -6 dBFS tone at 1 MHz.
"""

import argparse
import sys

import numpy as np

from . import bench, correction, estimator, modulator

TONE_CODES = 4096
STRESS_CODES = 2048


def tt_section(capture_clocks, seed):
    rng = np.random.default_rng([seed, 31])
    loop = estimator.nominal_loop()
    planted = loop.copy(error1=bench.planted_set(bench.PLANTED_FLOOR1, rng),
                        error2=bench.planted_set(bench.PLANTED_FLOOR2, rng))
    capture = bench.capture_run(planted, capture_clocks, seed)
    outer, inner = estimator.estimate(capture.bits(), bench.CAPTURE_TONES_HZ, loop, void_hz=bench.VOID_HZ)
    tone = modulator.simulate(planted, TONE_CODES, tones=[(modulator.UNITS * 10 ** (bench.TONE_DBFS / 20),
                                                           bench.TONE_HZ, 0.0)], seed=seed + 1)
    return 6, correction.table_words(outer), correction.table_words(inner), tone.codes.astype(np.int64)


def stress_section(seed):
    """Tables at the ends of their range and codes that swing full scale."""
    rng = np.random.default_rng([seed, 37])
    limit = 1 << (correction.TABLE_WIDTH - 1)
    outer = np.array([limit - 1, -limit, limit - 1, -limit, limit - 1, -limit, limit - 1])
    inner = -1 - outer
    codes = np.concatenate([np.tile([0, 7], STRESS_CODES // 4), rng.integers(0, 8, STRESS_CODES // 2)])
    return 0, outer, inner, codes


def ramp_section():
    """Empty tables: the output is the level alone."""
    codes = np.tile(np.concatenate([np.arange(8), np.arange(7, -1, -1)]), 16)
    return 9, np.zeros(7, np.int64), np.zeros(7, np.int64), codes


def write(path, sections):
    with open(path, "w") as handle:
        handle.write(f"{correction.LATENCY} {correction.HISTORY} {len(sections)}\n")
        for trim_code, outer, inner, codes in sections:
            expected = correction.output_words(codes, outer, inner, correction.COEFFICIENTS)
            handle.write(f"{trim_code}\n{' '.join(map(str, outer))}\n{' '.join(map(str, inner))}\n{len(codes)}\n")
            for code, value in zip(codes, expected):
                handle.write(f"{code} {value}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.vectors")
    parser.add_argument("out")
    parser.add_argument("--capture-clocks", type=int, default=1 << 20)
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args(argv)
    sections = [tt_section(args.capture_clocks, args.seed), stress_section(args.seed), ramp_section()]
    write(args.out, sections)
    print(f"codes_written = {sum(len(codes) for *_, codes in sections)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
