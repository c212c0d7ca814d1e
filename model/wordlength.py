"""Word-length sweep: planted-set SFDR through the correction's fixed-point path.

    python3 -m model.wordlength BLOCKS.json [BLOCKS.json ...] [-j N]

Each blocks.json is one corner and sample of the block simulations.  Every
sample is calibrated once with its planted set, as the model bench does, and
its -6 dBFS tone is then corrected through each variant of H2 and of the
table and coefficient word lengths.
"""

import argparse
import json
import multiprocessing
import sys
import time

import numpy as np

from . import bench, correction, estimator, modulator, trim

FRACTIONS = (8, 10, 12, 14)
DEVIATION_BAND_HZ = (0.5e6, modulator.BAND_HZ)
COEFFICIENT_BITS = (8, 10, 14)


def spectrum_sfdr(values):
    window = estimator.periodic_hann(len(values))
    _, sfdr = bench.tone_figures(np.fft.rfft(window * values))
    return sfdr


def deviation(coefficients, loop):
    """Worst in-band |H2 - ETF2| / |ETF2| of floating-point coefficients."""
    frequency = np.linspace(*DEVIATION_BAND_HZ, 50)
    _, _, etf2 = modulator.transfer_functions(loop, frequency)
    scale = 1 << correction.COEFFICIENT_FRACTION
    response = correction.h2_response(np.asarray(coefficients) * scale, frequency)
    return float(np.max(np.abs(response - etf2) / np.abs(etf2)))


def variants(codes, outer, inner, ideal, nominal):
    """SFDR of each variant of the correction on one tone run."""
    results = {}
    window = estimator.periodic_hann(len(codes))
    bits = correction.thermometer(codes).astype(float)
    frequency = np.fft.rfftfreq(len(codes), 1 / modulator.CLOCK_HZ)
    _, _, etf2 = modulator.transfer_functions(ideal, frequency)
    raw = np.fft.rfft(window * bits.sum(axis=0))
    exact = raw + np.fft.rfft(window * (outer @ bits)) + etf2 * np.fft.rfft(window * (inner @ bits))
    results["uncalibrated"] = bench.tone_figures(raw)[1]
    results["exact ETF2"] = bench.tone_figures(exact)[1]
    own = correction.fit_h2(ideal)
    cases = [(f"fixed H2, tables {fraction} bits", nominal, fraction, 12) for fraction in FRACTIONS]
    cases += [(f"fixed H2, coefficients {bits} bits", nominal, 12, bits) for bits in COEFFICIENT_BITS]
    cases += [("H2 fitted to the sample's loop", own, 12, 12),
              ("fixed H2 refitted without a0", correction.fit_h2(estimator.nominal_loop(), terms=2), 12, 12)]
    for name, coefficients, fraction, bits in cases:
        scale = 1 << fraction
        words1 = np.round(outer * scale).astype(np.int64)
        words_r = np.round(inner * scale).astype(np.int64)
        values = correction.output_words(codes, words1, words_r,
                                         correction.words(coefficients, bits, bits + 4),
                                         fraction=fraction, coefficient_fraction=bits) / scale
        results[name] = spectrum_sfdr(values)
    return results


def sample_run(path, blocks, sample, library, nominal):
    started = time.process_time()
    reset = bench.loop_from_blocks(blocks, trim.RESET_CODE)
    code = trim.choose(trim.capture(reset, seed=100 + sample), library).code
    loop = bench.loop_from_blocks(blocks, code)
    ideal = loop.copy(error1=np.zeros(modulator.UNITS), error2=np.zeros(modulator.UNITS))
    kit1, kit2 = bench.unit_errors(blocks)
    rng = np.random.default_rng([sample, 11])
    known1 = kit1 + bench.planted_set(bench.PLANTED_FLOOR1, rng)
    known2 = kit2 + bench.planted_set(bench.PLANTED_FLOOR2, rng)
    planted = loop.copy(error1=known1, error2=known2)
    outer, inner, _, _ = bench.calibrate(planted, bench.CAPTURE_CLOCKS, 400 + sample)
    run = bench.tone_run(planted, 500 + sample)
    results = variants(run.codes.astype(np.int64), outer, inner, ideal, nominal)
    results["own a0 a1 a2"] = correction.fit_h2(ideal)
    results["fixed H2 deviation"] = deviation(nominal, ideal)
    return path, results, time.process_time() - started


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.wordlength")
    parser.add_argument("blocks", nargs="+")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args(argv)
    started = time.process_time()
    library = trim.build_library()
    nominal = correction.fit_h2(estimator.nominal_loop())
    jobs = []
    for path in args.blocks:
        with open(path) as handle:
            blocks = json.load(handle)
        jobs.append((path, blocks, int(blocks.get("seed") or 0), library, nominal))
    with multiprocessing.Pool(args.jobs) as pool:
        results = pool.starmap(sample_run, jobs, chunksize=1)
    loop = estimator.nominal_loop()
    print(f"fixed H2 (nominal loop): a0 {nominal[0]:.5f} a1 {nominal[1]:.5f} a2 {nominal[2]:.5f}, "
          f"off its ETF2 by {deviation(nominal, loop):.2e} in band, "
          f"{deviation(correction.fit_h2(loop, terms=2), loop):.3f} without a0")
    names = [name for name in results[0][1] if name not in ("own a0 a1 a2", "fixed H2 deviation")]
    for path, figures, _ in results:
        a0, a1, a2 = figures["own a0 a1 a2"]
        print(f"{path}: own H2 a0 {a0:.5f} a1 {a1:.5f} a2 {a2:.5f}, "
              f"fixed H2 off its ETF2 by {figures['fixed H2 deviation']:.3f} in band")
    print("variant | worst planted-set SFDR (dB) | samples under 78 dB")
    for name in names:
        values = [figures[name] for _, figures, _ in results]
        print(f"{name} | {min(values):.1f} | {sum(v < 78 for v in values)}/{len(values)}")
    for path, figures, _ in results:
        print(path, " ".join(f"{figures[name]:.1f}" for name in names))
    cpu = sum(seconds for _, _, seconds in results)
    print(f"cpu_s = {time.process_time() - started + cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
