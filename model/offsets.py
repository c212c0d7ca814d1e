"""The estimator command on loops with comparator offsets, at the four corners.

    python3 -m model.offsets [-j N] [--random 20]

Each corner's loop takes the figures of its block runs (Modulator model and
calibration, section Figures at the four corners), at its trim code, with
comparator offsets added to its thresholds: none, two draws of the kit's
mismatch on the quantizer measured on transistors at tt (A and B), and
random sets of 5.8 mV sigma at tt and ss_hot.  The model bench's planted
sets (seeds 1 to 3) go on the units, each two-tone capture of 2^21 clocks is
estimated as the command does with its defaults, and the worst recovered
unit error over its size is printed for each case.
"""

import argparse
import multiprocessing
import sys
import time

import numpy as np

from . import bench, estimator

# tt, ss_cold, ss_hot and ff_cold without mismatch, block runs of commit db3d1bb:
# trim code, RC of each bank at that code, Rin, DAC1 and DAC2 unit currents,
# OTA DC gains and unity-gain frequencies, cubic terms of the virtual-ground
# error, noise at 1 kHz, 1 MHz and 3.98 MHz, thresholds and unit delays
CORNERS = {
    "tt": dict(code=5, rc=(0.9881, 0.9700), rin=63.49, units=(14.115, 12.898),
               ota1=(175.5, 442, 7.05e-03, 8.6e-04), ota2=(236.5, 639, 5.78e-03, 6.6e-04),
               noise=(715, 35.3, 29.6),
               thresholds=(-213.38, -141.38, -70.12, 0.38, 70.88, 141.38, 214.12),
               delay1=(358.31, 358.69, 358.44, 358.68, 358.90, 358.91, 357.88),
               delay2=(382.32, 382.38, 382.15, 382.34, 382.59, 382.32, 382.28)),
    "ss_cold": dict(code=0, rc=(0.9934, 0.9844), rin=58.15, units=(12.888, 11.780),
                    ota1=(176.4, 501, 6.74e-03, 1.4e-03), ota2=(230.4, 685, 5.61e-03, 1.0e-03),
                    noise=(651, 32.9, 27.8),
                    thresholds=(-196.88, -130.12, -64.88, 0.38, 64.88, 130.88, 198.38),
                    delay1=(513.03, 513.38, 513.47, 513.67, 513.70, 513.69, 512.63),
                    delay2=(542.22, 542.19, 542.30, 542.52, 542.50, 542.32, 542.19)),
    "ss_hot": dict(code=0, rc=(1.0118, 1.0023), rin=57.13, units=(12.670, 11.580),
                   ota1=(133.3, 377, 9.16e-03, 2.2e-03), ota2=(183.6, 552, 7.32e-03, 1.5e-03),
                   noise=(857, 41.5, 34.4),
                   thresholds=(-220.88, -146.62, -73.12, 0.38, 73.12, 147.38, 221.62),
                   delay1=(498.72, 499.24, 499.38, 499.08, 499.23, 499.68, 498.59),
                   delay2=(526.79, 527.11, 527.05, 526.82, 527.06, 527.25, 527.24)),
    "ff_cold": dict(code=14, rc=(1.0104, 0.9987), rin=70.97, units=(15.795, 14.433),
                    ota1=(224.6, 500, 5.56e-03, 5.7e-04), ota2=(295.5, 722, 4.70e-03, 4.4e-04),
                    noise=(597, 30.1, 25.6),
                    thresholds=(-198.38, -130.88, -64.88, 0.38, 65.62, 131.62, 199.12),
                    delay1=(273.72, 274.22, 274.11, 274.01, 274.10, 274.22, 273.31),
                    delay2=(294.60, 294.65, 294.76, 294.69, 294.76, 294.88, 294.72)),
}

# comparators 0 to 6, mV: two mismatch draws of the quantizer with its ladder
# and retimer, measured on transistors at tt
DRAWS = {"none": np.zeros(7),
         "A": np.array([1.2, 6.2, -0.6, -3.5, 1.5, 6.6, 7.6]),
         "B": np.array([-10.7, 2.3, -0.6, -7.5, -2.5, 10.5, 7.6])}
RANDOM_SIGMA_MV = 5.8
RANDOM_CORNERS = ("tt", "ss_hot")


def corner_blocks(name, rc=None, offsets_mv=np.zeros(7)):
    """The block figures of a corner as model.bench.loop_from_blocks takes
    them, with every code at the trim code's RCs, or with both banks scaled
    together so that bank 1 (int1's RC) is at rc."""
    c = CORNERS[name]
    rc1, rc2 = c["rc"]
    if rc is not None:
        rc1, rc2 = rc, rc * rc2 / rc1
    return {"rc1": [rc1] * 16, "rc2": [rc2] * 16, "rin_ua_per_v": c["rin"],
            "dac1_unit_ua": [c["units"][0]] * 7, "dac2_unit_ua": [c["units"][1]] * 7,
            "noise_hz": [1e3, 1e6, 3.98e6], "noise_nv": list(c["noise"]),
            "thresholds_mv": list(np.asarray(c["thresholds"]) + offsets_mv),
            "dac1_delay_ps": list(c["delay1"]), "dac2_delay_ps": list(c["delay2"]),
            "ota1_a0": c["ota1"][0], "ota1_ugf_mhz": c["ota1"][1], "ota1_vg_poly": list(c["ota1"][2:]),
            "ota2_a0": c["ota2"][0], "ota2_ugf_mhz": c["ota2"][1], "ota2_vg_poly": list(c["ota2"][2:])}


def case(name, label, offsets_mv, sample, seed):
    started = time.process_time()
    loop = bench.loop_from_blocks(corner_blocks(name, offsets_mv=offsets_mv), CORNERS[name]["code"])
    rng = np.random.default_rng([sample, 11])
    known1 = bench.planted_set(bench.PLANTED_FLOOR1, rng)
    known2 = bench.planted_set(bench.PLANTED_FLOOR2, rng)
    outer, inner, _, rc = bench.calibrate(loop.copy(error1=known1, error2=known2), bench.CAPTURE_CLOCKS, seed)
    ratio = max(estimator.error_ratio(outer, known1), estimator.error_ratio(outer + inner, known2))
    return name, label, sample, ratio, rc, time.process_time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.offsets")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--random", type=int, default=20, help="random offset sets at tt and ss_hot")
    args = parser.parse_args(argv)
    jobs = [(name, label, offsets, sample, 400 + sample)
            for name in CORNERS for label, offsets in DRAWS.items() for sample in (1, 2, 3)]
    for name in RANDOM_CORNERS:
        for k in range(args.random):
            offsets = np.random.default_rng([k, 58]).normal(0, RANDOM_SIGMA_MV, 7)
            jobs.append((name, f"random{k}", offsets, k % 3 + 1, 400 + k))
    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.starmap(case, jobs, chunksize=1)
    print("corner offsets planted_set worst_ratio rc_read")
    for name, label, sample, ratio, rc, _ in results:
        print(f"{name} {label} {sample} {ratio:.3f} {rc:.4f}")
    for name in CORNERS:
        for group in ("none", "A", "B", "random"):
            ratios = [r[3] for r in results if r[0] == name and r[1].startswith(group)]
            if ratios:
                print(f"{name} {group}: {sum(x > 0.1 for x in ratios)} of {len(ratios)} over 0.1, "
                      f"{min(ratios):.3f} to {max(ratios):.3f}")
    print(f"cpu_s = {sum(r[5] for r in results):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
