"""Model against transistors on loop200's stimulus at this corner.

    python3 -m model.agree [--seeds N]

It runs benches/loop200.sp as it stands on the corner's netlist, runs the
block simulations, and runs the model with the same tone, start phase,
record and trim code.  The model starts from reset and the transistors from
their operating point, so both are read over the last 200 of 232 clocks.
The model's peak is the mean over N noise seeds, whose spread is printed.
"""

import argparse
import os
import re
import subprocess
import time

import numpy as np

from measure import post

from . import bench, modulator

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CLOCKS = 232
RECORD = 200
TONE_HZ = 2e6
TONE_DBFS = -6.0


def transistor_run(folder, header, netlist):
    """loop200 on transistors: its figures and the trim code it found."""
    with open(os.path.join(ROOT, "benches", "loop200.sp")) as handle:
        lines = handle.read().replace("$ROOT", ROOT).split("\n")
    deck = [lines[0], f".include {header}", f".include {netlist}"] + lines[1:]
    path = os.path.join(folder, "loop200.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck))
    log = os.path.join(folder, "loop200.log")
    started = os.times()
    # the bench's own includes name $ROOT
    result = subprocess.run(["ngspice", "-b", "-o", log, path], cwd=folder, env={**os.environ, "ROOT": ROOT})
    finished = os.times()
    with open(log, errors="replace") as handle:
        text = handle.read()
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", text, re.M) \
            or "simulation(s) aborted" in text or "Timestep too small" in text:
        raise RuntimeError(f"loop200 failed in ngspice, see {log}")
    codes = re.findall(r"^trim_code\s*=\s*([0-9.e+-]+)", text, re.M)
    if not codes:
        raise RuntimeError(f"loop200 printed no trim_code, see {log}")
    figures = post.loop200_figures(post.read_wrdata(os.path.join(folder, "loop200.dat")))
    figures["trim_code"] = int(round(float(codes[-1])))
    figures["cpu_s"] = finished.children_user + finished.children_system \
        - started.children_user - started.children_system
    return figures


def model_peaks(blocks, code, seeds):
    loop = bench.loop_from_blocks(blocks, code)
    amplitude = modulator.UNITS * 10 ** (TONE_DBFS / 20)
    peaks = []
    for seed in range(1, seeds + 1):
        run = modulator.simulate(loop, CLOCKS, tones=[(amplitude, TONE_HZ, 0.0)], seed=seed,
                                 peak_from=CLOCKS - RECORD)
        peaks.append((run.int1_peak * modulator.INT1_VOLTS, run.int2_peak * modulator.INT2_VOLTS))
    return np.array(peaks)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.agree")
    parser.add_argument("--seeds", type=int, default=20)
    args = parser.parse_args(argv)
    started = time.process_time()
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]

    from . import blocks as block_runs
    blocks = block_runs.simulate(folder, header, netlist)
    transistors = transistor_run(folder, header, netlist)
    peaks = model_peaks(blocks, transistors["trim_code"], args.seeds)
    model1, model2 = peaks.mean(axis=0)
    figures = {
        "trim_code": transistors["trim_code"],
        "transistor_int1_peak_v": transistors["int1_peak_v"],
        "transistor_int2_peak_v": transistors["int2_peak_v"],
        "model_int1_peak_v": model1,
        "model_int2_peak_v": model2,
        "model_int1_seed_spread_pct": 100 * (peaks[:, 0].max() - peaks[:, 0].min()) / model1,
        "model_int2_seed_spread_pct": 100 * (peaks[:, 1].max() - peaks[:, 1].min()) / model2,
        "int1_swing_error_pct": 100 * abs(model1 - transistors["int1_peak_v"]) / transistors["int1_peak_v"],
        "int2_swing_error_pct": 100 * abs(model2 - transistors["int2_peak_v"]) / transistors["int2_peak_v"],
        "transistor_cpu_s": transistors["cpu_s"],
        "cpu_s": time.process_time() - started + transistors["cpu_s"] + float(blocks.get("cpu_s", 0.0)),
    }
    bench.report(figures)
    return 0


if __name__ == "__main__":
    bench.run(main, "model.agree")
