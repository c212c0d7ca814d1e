"""The estimator's RC reading on the design's own loop at tt.

    python3 -m model.rcread [-j N]

The RC at which the estimator's solve fits a capture best reads low and
compressed against the RC of the loop that made the capture.  This runs the
design's loop at tt, with the figures of its block runs (Modulator model and
calibration, section Figures at the four corners: thresholds, noise, cubic
error, OTA gains and poles, unit delays), with both banks scaled together
from their RCs at tt's trim code so that int1's RC runs from 0.91 to 1.12,
two planted sets each, reads every two-tone capture and fits
reading = offset + slope rc1.  The two numbers it prints are
estimator.RC_READ_OFFSET and RC_READ_SLOPE.
"""

import argparse
import multiprocessing
import sys
import time

import numpy as np

from . import bench, estimator, offsets

RCS = (0.91, 0.94, 0.97, 1.0, 1.03, 1.06, 1.09, 1.12)
SEEDS = (1, 2)

def reading(rc, seed):
    started = time.process_time()
    rng = np.random.default_rng([seed, 5])
    loop = bench.loop_from_blocks(offsets.corner_blocks("tt", rc=rc), 0, error1=bench.planted_set(bench.PLANTED_FLOOR1, rng),
                                  error2=bench.planted_set(bench.PLANTED_FLOOR2, rng))
    capture = bench.capture_run(loop, bench.CAPTURE_CLOCKS, seed)
    spectra = estimator.spectra(capture.bits(), bench.CAPTURE_TONES_HZ, bench.VOID_HZ)
    return rc, seed, estimator.rc_reading(*spectra), time.process_time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.rcread")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.starmap(reading, [(rc, seed) for rc in RCS for seed in SEEDS], chunksize=1)
    print("rc1 seed reading")
    for rc, seed, value, _ in results:
        print(f"{rc:.2f} {seed} {value:.4f}")
    slope, offset = np.polyfit([r[0] for r in results], [r[2] for r in results], 1)
    print(f"RC_READ_OFFSET = {offset:.4f}")
    print(f"RC_READ_SLOPE = {slope:.4f}")
    print(f"cpu_s = {sum(r[3] for r in results):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
