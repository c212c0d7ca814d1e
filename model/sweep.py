"""Recovery sweep: the estimator row's statistic over capture length and tones.

    python3 -m model.sweep BLOCKS.json [BLOCKS.json ...] [--lengths 20 21 22]

Each blocks.json is one corner and sample of the block simulations.  For
every capture length, tone pair and DAC delay offset, a planted set is put on
each sample's own units and the worst recovered unit error over its known
size is taken over every sample, as the estimator row takes it.
"""

import argparse
import json
import multiprocessing
import sys
import time

import numpy as np

from . import bench, estimator, modulator, trim

TONE_PAIRS = ((3.2e6, 3.6e6), (3.0e6, 3.8e6), (3.4e6, 3.8e6))


def recovery(blocks, sample, clocks, tones, delay_offset, library):
    """Worst DAC1 and DAC2 ratios of one sample, and the CPU seconds they took."""
    started = time.process_time()
    reset = bench.loop_from_blocks(blocks, trim.RESET_CODE)
    code = trim.choose(trim.capture(reset, seed=100 + sample), library).code
    loop = bench.loop_from_blocks(blocks, code)
    kit1, kit2 = bench.unit_errors(blocks)
    rng = np.random.default_rng([sample, 11])
    known1 = kit1 + bench.planted_set(bench.PLANTED_FLOOR1, rng)
    known2 = kit2 + bench.planted_set(bench.PLANTED_FLOOR2, rng)
    planted = loop.copy(error1=known1, error2=known2,
                        delay1=loop.delay1 + delay_offset, delay2=loop.delay2 + delay_offset)
    amplitude = modulator.UNITS * 10 ** (bench.CAPTURE_DBFS / 20)
    run = modulator.simulate(planted, clocks, tones=[(amplitude, tones[0], 0.0), (amplitude, tones[1], 1.0)],
                             seed=400 + sample)
    # the command's estimate with its defaults, which knows nothing of this loop
    outer, inner, _ = estimator.tables(run.bits(), tones, void_hz=bench.VOID_HZ)
    return (estimator.error_ratio(outer, known1), estimator.error_ratio(outer + inner, known2),
            time.process_time() - started)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.sweep")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("--lengths", type=int, nargs="+", default=[20, 21, 22])
    parser.add_argument("--delay-offsets", type=float, nargs="+", default=[0.0, 0.05])
    parser.add_argument("-j", "--jobs", type=int, default=1, help="processes, one sample each")
    args = parser.parse_args(argv)
    started = time.process_time()
    samples = []
    for path in args.blocks:
        with open(path) as handle:
            blocks = json.load(handle)
        samples.append((path, blocks, int(blocks.get("seed") or 0)))
    library = trim.build_library()
    cases = [(length, tones, offset) for length in args.lengths for tones in TONE_PAIRS
             for offset in args.delay_offsets]
    jobs = [(blocks, sample, 1 << length, tones, offset, library)
            for length, tones, offset in cases for _, blocks, sample in samples]
    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.starmap(recovery, jobs, chunksize=1)
    cpu = sum(seconds for _, _, seconds in results)
    print("log2_clocks tones_mhz delay_offset worst_dac1 worst_dac2 worst failing_samples")
    for index, (length, tones, offset) in enumerate(cases):
        ratios = results[index * len(samples):(index + 1) * len(samples)]
        worst1 = max(r[0] for r in ratios)
        worst2 = max(r[1] for r in ratios)
        failing = sum(max(r[0], r[1]) > 0.1 for r in ratios)
        print(f"{length} {tones[0] / 1e6:.1f}/{tones[1] / 1e6:.1f} {offset:.2f} "
              f"{worst1:.3f} {worst2:.3f} {max(worst1, worst2):.3f} {failing}/{len(ratios)}", flush=True)
    print(f"cpu_s = {time.process_time() - started + cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
