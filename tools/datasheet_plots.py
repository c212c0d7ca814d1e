"""Datasheet curves at tt from a model_blocks run and an ota1_loop run.

    python3 tools/datasheet_plots.py --blocks blocks.json --loop ota1_loop.dat \
        [--doc doc] [--figures build/datasheet/figures.txt] [--level-clocks N]
"""

import argparse
import json
import math
import os
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure import loop as measure_loop  # noqa: E402
from measure import post, spectrum as measure_spectrum  # noqa: E402
from model import bench, modulator, trim  # noqa: E402

# 1 dB steps over the top 10 dB, where the loop overloads (SNDR falls by
# about 11 dB from -1 to 0 dBFS at tt)
LEVELS_DBFS = tuple(range(-80, -10, 5)) + tuple(range(-10, 1))
MARKED_DBFS = bench.TONE_DBFS
LEVEL_CLOCKS = 1 << 16
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100


class InputError(Exception):
    pass


# inputs

def read_blocks(path):
    try:
        with open(path) as handle:
            blocks = json.load(handle)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise InputError(f"{path}: not JSON ({error})") from None
    if not isinstance(blocks, dict):
        raise InputError(f"{path}: not a table of block figures")
    try:
        bench.unit_errors(blocks)
        bench.loop_from_blocks(blocks, trim.RESET_CODE)
        float(blocks["cpu_s"])
        int(blocks.get("seed") or 0)
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise InputError(f"{path}: unusable block figures ({error!r})") from None
    return blocks


def read_loop(path):
    try:
        vectors = post.read_wrdata(path)
    except OSError as error:
        raise InputError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise InputError(str(error)) from None
    missing = [name for name in ("frequency", "tv", "ti") if name not in vectors]
    if missing:
        raise InputError(f"{path}: lacks {', '.join(missing)}")
    return vectors


# figures

def dbfs(spectrum, clocks):
    """Hann-windowed FFT bins in dB to a full-scale sine of the output (+-7)."""
    full_scale = modulator.UNITS * clocks / 4
    return 20 * np.log10(np.maximum(np.abs(np.asarray(spectrum)), 1e-30) / full_scale)


def loop_curves(frequency, tv, ti):
    """Loop gain in dB and degrees, unity-gain frequency, phase margin, and
    the phase from which the margin is counted."""
    gain = measure_loop.tian_loop_gain(tv, ti)
    ugf, pm = measure_loop.margins(frequency, gain)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * np.round(phase[0] / 360)
    phase_at_ugf = float(np.interp(math.log10(ugf), np.log10(frequency), phase))
    return magnitude, phase, ugf, pm, phase_at_ugf - pm


def peak_of(levels, values):
    """Highest value and its level."""
    values = np.asarray(values, float)
    if values.size == 0 or values.shape != np.shape(levels) or not np.all(np.isfinite(values)):
        raise ValueError("levels and readings must be equal finite vectors")
    k = int(np.argmax(values))
    return float(values[k]), float(levels[k])


def tone_bins(clocks):
    tone_bin = bench.TONE_HZ / modulator.CLOCK_HZ * clocks
    if abs(tone_bin - round(tone_bin)) > 1e-9:
        raise ValueError(f"the tone does not sit on a bin of {clocks} clocks")
    return int(round(tone_bin)), int(round(modulator.BAND_HZ / modulator.CLOCK_HZ * clocks))


def level_run(loop, level_dbfs, clocks, outer, inner, seed):
    amplitude = modulator.UNITS * 10 ** (level_dbfs / 20)
    run = modulator.simulate(loop, clocks, tones=[(amplitude, bench.TONE_HZ, 0.0)], seed=seed)
    _, corrected = bench.correct(run, outer, inner)
    return measure_spectrum.tone_figures(corrected, *tone_bins(clocks))


# plots

def new_figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 11, "axes.grid": True, "grid.linewidth": 0.4})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), dpi=DPI,
                                sharex=True, squeeze=False)
    return plt, figure, axes[:, 0]


def save(plt, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def plot_spectrum(path, cases):
    """cases: (name, raw, corrected, figures) each, one panel a case."""
    plt, figure, panels = new_figure(rows=len(cases))
    frequency = np.fft.rfftfreq(bench.TONE_CLOCKS, 1 / modulator.CLOCK_HZ) / 1e6
    band_mhz = modulator.BAND_HZ / 1e6
    for axes, (name, raw, corrected, figures) in zip(panels, cases):
        before = (f"before (SNDR {figures['sndr_uncal_db']:.1f} dB, "
                  f"SFDR {figures['sfdr_uncal_db']:.1f} dB)")
        after = (f"after (SNDR {figures['sndr_cal_db']:.1f} dB, "
                 f"SFDR {figures['sfdr_cal_db']:.1f} dB)")
        axes.semilogx(frequency[1:], dbfs(raw, bench.TONE_CLOCKS)[1:], lw=0.5, color="tab:orange",
                      label=before)
        axes.semilogx(frequency[1:], dbfs(corrected, bench.TONE_CLOCKS)[1:], lw=0.5, color="tab:blue",
                      label=after, alpha=0.85)
        axes.axvline(band_mhz, color="black", ls="--", lw=0.8)
        axes.text(band_mhz * 1.06, -25, f"{band_mhz:g} MHz", fontsize=9)
        axes.set_xlim(1e-2, modulator.CLOCK_HZ / 2e6)
        axes.set_ylim(-160, 5)
        axes.set_ylabel("level (dBFS)")
        legend = axes.legend(loc="upper left", fontsize=9, title=name, title_fontsize=9)
        for line in legend.get_lines():
            line.set_linewidth(2)
    panels[-1].set_xlabel("frequency (MHz)")
    save(plt, figure, path)


def plot_levels(path, levels, sndr, sfdr, figures):
    plt, figure, (axes,) = new_figure()
    axes.plot(levels, sndr, "o-", ms=4, label="SNDR")
    axes.plot(levels, sfdr, "s-", ms=4, label="SFDR")
    marked = levels.index(MARKED_DBFS)
    axes.axvline(MARKED_DBFS, color="grey", ls=":", lw=1)
    axes.plot(MARKED_DBFS, sndr[marked], "o", ms=10, mfc="none", color="black")
    arrow = {"arrowstyle": "->", "lw": 0.8, "relpos": (0.8, 1.0)}
    axes.annotate(f"{MARKED_DBFS:g} dBFS: SNDR {sndr[marked]:.1f} dB, SFDR {sfdr[marked]:.1f} dB",
                  (MARKED_DBFS, sndr[marked]), xytext=(-38, 22), fontsize=10, arrowprops=arrow)
    axes.annotate(f"peak SNDR {figures['peak_sndr_db']:.1f} dB at {figures['peak_sndr_level_dbfs']:g} dBFS",
                  (figures["peak_sndr_level_dbfs"], figures["peak_sndr_db"]), xytext=(-38, 8),
                  fontsize=10, arrowprops=arrow)
    axes.set_xlim(min(levels) - 2, max(levels) + 2)
    axes.set_xlabel(f"input level at {bench.TONE_HZ / 1e6:g} MHz (dBFS)")
    axes.set_ylabel("SNDR, SFDR in the band (dB)")
    axes.legend(loc="upper left", fontsize=10)
    save(plt, figure, path)


def plot_loop(path, frequency, magnitude, phase, ugf, pm, reference):
    plt, figure, (upper, lower) = new_figure(rows=2)
    frequency_mhz = frequency / 1e6
    ugf_mhz = ugf / 1e6
    upper.semilogx(frequency_mhz, magnitude, color="tab:blue")
    upper.axhline(0, color="black", lw=0.6)
    upper.set_ylabel("magnitude (dB)")
    lower.semilogx(frequency_mhz, phase, color="tab:blue")
    lower.axhline(reference, color="black", lw=0.6, ls="--")
    lower.set_ylabel("phase (deg)")
    lower.set_xlabel("frequency (MHz)")
    for axes in (upper, lower):
        axes.axvline(ugf_mhz, color="tab:red", ls=":", lw=1)
    upper.annotate(f"unity gain {ugf_mhz:.0f} MHz", (ugf_mhz, 0), xytext=(-150, -35),
                   textcoords="offset points", fontsize=10,
                   arrowprops={"arrowstyle": "->", "lw": 0.8})
    lower.annotate("", (ugf_mhz, reference), xytext=(ugf_mhz, reference + pm),
                   arrowprops={"arrowstyle": "<->", "lw": 0.8, "color": "tab:red"})
    lower.text(ugf_mhz / 1.15, reference + pm / 2, f"phase margin {pm:.1f} deg", fontsize=10,
               ha="right", va="center")
    lower.set_ylim(reference - 30, max(phase.max(), reference + pm) + 20)
    lower.set_xlim(frequency_mhz[0], frequency_mhz[-1])
    save(plt, figure, path)


# runs

def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots")
    parser.add_argument("--blocks", required=True, help="blocks.json of a model_blocks run at tt")
    parser.add_argument("--loop", required=True, help="ota1_loop.dat of an ota1_loop run at tt")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--figures", default="build/datasheet/figures.txt")
    parser.add_argument("--level-clocks", type=int, default=LEVEL_CLOCKS)
    args = parser.parse_args(argv)
    started = time.process_time()

    # a failed run must not leave the last run's figures behind
    if os.path.exists(args.figures):
        os.remove(args.figures)

    blocks = read_blocks(args.blocks)
    vectors = read_loop(args.loop)
    frequency = np.asarray(vectors["frequency"].real, float)
    magnitude, phase, ugf, pm, reference = loop_curves(frequency, vectors["tv"], vectors["ti"])

    # calibration with model.bench's seeds for the blocks' own sample, so that
    # the figures match that bench's case with the kit's draws
    sample = int(blocks.get("seed") or 0)
    figures = {"sample": sample}
    reset = bench.loop_from_blocks(blocks, trim.RESET_CODE)
    choice = trim.choose(trim.capture(reset, seed=100 + sample))
    figures["trim_code"] = choice.code
    loop = bench.loop_from_blocks(blocks, choice.code)
    outer, inner, _, _ = bench.calibrate(loop, bench.CAPTURE_CLOCKS, 200 + sample)
    raw, corrected = bench.correct(bench.tone_run(loop, 300 + sample), outer, inner)
    figures["tone_level_dbfs"] = bench.TONE_DBFS
    figures["sndr_uncal_db"], figures["sfdr_uncal_db"] = bench.tone_figures(raw)
    figures["sndr_cal_db"], figures["sfdr_cal_db"] = bench.tone_figures(corrected)

    # the estimator's planted set on top, as model.bench takes it
    rng = np.random.default_rng([sample, 11])
    kit1, kit2 = bench.unit_errors(blocks)
    planted = loop.copy(error1=kit1 + bench.planted_set(bench.PLANTED_FLOOR1, rng),
                        error2=kit2 + bench.planted_set(bench.PLANTED_FLOOR2, rng))
    planted_outer, planted_inner, _, _ = bench.calibrate(planted, bench.CAPTURE_CLOCKS, 400 + sample)
    planted_raw, planted_corrected = bench.correct(bench.tone_run(planted, 500 + sample), planted_outer,
                                                   planted_inner)
    planted_figures = {}
    planted_figures["sndr_uncal_db"], planted_figures["sfdr_uncal_db"] = bench.tone_figures(planted_raw)
    planted_figures["sndr_cal_db"], planted_figures["sfdr_cal_db"] = bench.tone_figures(planted_corrected)
    figures.update({f"planted_{name}": value for name, value in planted_figures.items()})

    # level sweep with the tables found above
    levels = sorted(set(LEVELS_DBFS) | {MARKED_DBFS})
    readings = [level_run(loop, level, args.level_clocks, outer, inner, 300 + sample)
                for level in levels]
    sndr = [reading[0] for reading in readings]
    sfdr = [reading[1] for reading in readings]
    figures["level_clocks"] = args.level_clocks
    figures["peak_sndr_db"], figures["peak_sndr_level_dbfs"] = peak_of(levels, sndr)
    figures["sweep_sndr_at_tone_level_db"] = sndr[levels.index(MARKED_DBFS)]
    figures["sweep_sfdr_at_tone_level_db"] = sfdr[levels.index(MARKED_DBFS)]

    figures["ota1_ugf_mhz"] = ugf / 1e6
    figures["ota1_pm_deg"] = pm
    figures["blocks_cpu_s"] = float(blocks["cpu_s"])

    plot_spectrum(os.path.join(args.doc, "datasheet_spectrum.png"),
                  [("kit's draws", raw, corrected, figures),
                   ("planted set of unit errors", planted_raw, planted_corrected, planted_figures)])
    plot_levels(os.path.join(args.doc, "datasheet_sndr_level.png"), levels, sndr, sfdr, figures)
    plot_loop(os.path.join(args.doc, "datasheet_ota1_loop.png"), frequency, magnitude, phase,
              ugf, pm, reference)

    figures["plots_cpu_s"] = time.process_time() - started
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    os.makedirs(os.path.dirname(args.figures) or ".", exist_ok=True)
    with open(args.figures, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (InputError, OSError, ValueError, KeyError, IndexError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        sys.exit(1)
