"""Figures from the data that a bench wrote with wrdata.

    python3 -m measure.post loop NAME [--gain]
    python3 -m measure.post loop200
    python3 -m measure.post mod_tt [NAME] [--clocks N] [--tone-bin K] [--plot FILE]

Each reads NAME.dat in $SIGNOFF_DIR and prints 'name = value' lines.
"""

import argparse
import os
import sys

import numpy as np

from . import loop, spectrum, waveform

CLOCK_HZ = 128e6
BAND_HZ = 4e6


def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames.  A complex vector fills two columns under one name."""
    with open(path) as handle:
        names = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(names) < 2 or not rows:
        raise ValueError(f"{path}: no header or no data")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable row ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: rows and header differ in width")
    vectors = {names[0]: table[:, 0]}
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors


def _need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise ValueError(f"data lacks {', '.join(missing)}")
    return [vectors[name] for name in names]


def loop_figures(vectors, with_gain):
    frequency, tv, ti = _need(vectors, "frequency", "tv", "ti")
    gain = loop.tian_loop_gain(tv, ti)
    ugf, pm = loop.margins(frequency.real, gain)
    figures = {"ugf_mhz": ugf / 1e6, "pm_deg": pm}
    if with_gain:
        (open_loop,) = _need(vectors, "gain")
        figures["dc_gain_db"] = loop.low_frequency_gain_db(open_loop)
    return figures


def output_codes(vectors, bits=7):
    """Output code sum(2 D_j - 1) read at each rising clock edge after the first."""
    time, clock = _need(vectors, "time", "clk")
    data = _need(vectors, *[f"d{j}" for j in range(bits)])
    edges = waveform.rising_edges(time, clock)[1:]
    middle = (clock.max() + clock.min()) / 2
    levels = [waveform.sample_at(time, d, edges) > middle for d in data]
    return edges, np.sum(2 * np.array(levels, dtype=int) - 1, axis=0)


def loop200_figures(vectors, tone_hz=2e6, clocks=200, record=192,
                    supplies=("vdd", "vrefp", "vrefn", "vcm", "vbias")):
    """Figures of the short whole-modulator run.

    Peak swing and power are taken over the last clocks, SNDR over the last
    record of them.  The peak over the whole run, start-up from the rails
    included, is printed apart.
    """
    edges, codes = output_codes(vectors)
    if codes.size < clocks or record > clocks:
        raise ValueError(f"{codes.size} clocks in the run, {clocks} needed")
    sndr = spectrum.sine_fit_sndr(codes[-record:], tone_hz, CLOCK_HZ, BAND_HZ)
    start, stop = edges[-clocks - 1], edges[-1]
    time = vectors["time"]
    window = (time >= start) & (time <= stop)
    figures = {}
    for name, stage in (("int1", "x1"), ("int2", "x2")):
        positive, negative = _need(vectors, f"{stage}p", f"{stage}n")
        figures[f"{name}_peak_v"] = waveform.peak_differential(time[window], positive[window], negative[window])
        figures[f"{name}_startup_peak_v"] = waveform.peak_differential(time, positive, negative)
    figures["sndr_db"] = sndr
    power = 0.0
    for name in supplies:
        voltage, current = _need(vectors, f"{name}_v", f"{name}_i")
        power += waveform.average_power(time, voltage, current, start, stop)
    figures["power_mw"] = power * 1e3
    return figures


def mod_tt_figures(vectors, settle=64, record=512, tone_bin=4, plot=None):
    _, codes = output_codes(vectors)
    if codes.size < settle + record:
        raise ValueError(f"{codes.size} clocks in the record, {settle + record} needed")
    codes = codes[settle:settle + record]
    sndr, _ = spectrum.filtered_sndr(codes, tone_bin * CLOCK_HZ / record, CLOCK_HZ, BAND_HZ)
    if plot:
        _plot_spectrum(codes, sndr, plot)
    return {"sndr_db": sndr}


def _plot_spectrum(codes, sndr, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    record = codes.size
    band_bin = int(round(BAND_HZ / CLOCK_HZ * record))
    power = np.abs(np.fft.rfft(codes * spectrum.periodic_hann(record))) ** 2
    frequency = np.arange(power.size) * CLOCK_HZ / record / 1e6
    relative = 10 * np.log10(power / power.max() + 1e-20)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    axes.semilogx(frequency[1:], relative[1:], lw=0.8)
    axes.axvline(frequency[band_bin], color="grey", ls="--", lw=0.8)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dB to the tone")
    axes.set_ylim(-120, 5)
    axes.set_title(f"tt, {record} clocks, -6 dBFS at 1 MHz, Hann (SNDR {sndr:.1f} dB after the lowpass)", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.post")
    parser.add_argument("bench", choices=["loop", "loop200", "mod_tt"])
    parser.add_argument("name", nargs="?")
    parser.add_argument("--gain", action="store_true", help="also print dc_gain_db")
    parser.add_argument("--clocks", type=int, default=512, help="mod_tt record after 64 clocks of settling")
    parser.add_argument("--tone-bin", type=int, default=4, help="mod_tt tone bin in the record")
    parser.add_argument("--plot", help="write the mod_tt spectrum to this PNG")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    name = args.name or args.bench
    vectors = read_wrdata(os.path.join(folder, f"{name}.dat"))
    if args.bench == "loop":
        figures = loop_figures(vectors, args.gain)
    elif args.bench == "loop200":
        figures = loop200_figures(vectors)
    else:
        figures = mod_tt_figures(vectors, record=args.clocks, tone_bin=args.tone_bin, plot=args.plot)
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"measure.post: {error}", file=sys.stderr)
        sys.exit(1)
