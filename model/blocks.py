"""Block simulations that parameterise the loop model, and their driver."""

import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

UNITS = 7
CODES = 16
NOISE_PER_DECADE = 5

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|fatal\b)|simulation interrupted|no such vector|"
                     r"measure.*failed|failed to converge|timestep too small",
                     re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def indexed(name, count):
    return [f"{name}_{index}" for index in range(count)]


# figures that each deck must print
EXPECTED = {
    "model_rc": indexed("rc1", CODES) + indexed("rc2", CODES),
    "model_dac": indexed("dac1_unit_ua", UNITS) + indexed("dac2_unit_ua", UNITS)
    + ["dac1_code1_ua", "dac2_code1_ua", "rin_ua_per_v", "r21_ohm"],
    "model_int2": ["int2_cm_v", "int2_dm_v", "int1_cm_v", "int1_dm_v"],
    "model_ota": ["ota_ac_points"] + [f"{ota}_{figure}" for ota in ("ota1", "ota2")
                                      for figure in ("out_cm_v", "out_dm_v", "offset_mv")],
    "model_vg": ["vg_points"],
    "model_noise": ["noise_check_ratio", "noise_points"],
    "model_cmp": indexed("thresholds_mv", UNITS),
    "model_retime": [name for dac in ("dac1", "dac2") for edge in ("rise", "fall")
                     for name in indexed(f"{dac}_{edge}_ps", UNITS)],
}


# log parsing

def parse_log(text, expected):
    """Figures of one deck's log; raises when the run failed or a figure is missing or garbled."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise SimulationError(f"simulation failed: {line.strip()}")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number) or abs(number) >= 1e9:
            raise SimulationError(f"{name} did not come out: {value}")
        figures[name] = number
    missing = [name for name in expected if name not in figures]
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*$", line)
        if match and match.group(1) in expected:
            raise SimulationError(f"{match.group(1)} printed without a value")
    if missing:
        raise SimulationError("figures missing from the log: " + ", ".join(missing))
    return figures


def parse_table(path, columns):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path.name} was not written")
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise SimulationError(f"{path.name} holds no data")
    try:
        data = [[float(field) for field in row.split()] for row in rows[1:]]
    except ValueError:
        raise SimulationError(f"{path.name} holds a field that is not a number") from None
    if any(len(row) != columns for row in data):
        raise SimulationError(f"{path.name} is not a table of {columns} numbers a row")
    data = np.array(data)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return data


# deck preparation and runs

def prepare(deck, folder, header, netlist, parameters=None, variables=None, name=None):
    """Copy benches/DECK.sp into the folder with the includes, parameters and control variables."""
    lines = (BENCHES / f"{deck}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    parameters = dict(parameters or {})
    unset = set(parameters)
    for index, line in enumerate(lines):
        if not line.lower().startswith(".param"):
            continue
        for key, value in parameters.items():
            line, count = re.subn(rf"(\s{key}\s*=\s*)[^\s]+", rf"\g<1>{value:.10g}", line)
            if count:
                unset.discard(key)
        lines[index] = line
    if unset:
        raise ValueError(f"{deck} has no .param line for {', '.join(sorted(unset))}")
    control = [f"set {key} = {value}" for key, value in (variables or {}).items()]
    body = []
    for line in lines[1:]:
        body.append(line)
        if line.strip().lower() == ".control":
            body.extend(control)
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    path = Path(folder) / f"{name or deck}.sp"
    path.write_text("\n".join(text) + "\n")
    return path


def run_deck(path, expected):
    """Run one deck in batch mode; returns its figures and its CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = path.with_suffix(".log")
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise SimulationError(f"{path.name} ended with status {result.returncode}, see {log}")
    return parse_log(result.stdout, expected), cpu


def series(figures, name, count):
    return [figures[key] for key in indexed(name, count)]


# figures from the AC and DC tables

def ota_figures(frequency, gain):
    """Low-frequency gain, -3 dB and unity-gain frequencies, and the effective second pole."""
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * round(phase[0] / (2 * np.pi))
    a0 = magnitude[0]

    def crossing(level):
        below = np.nonzero(magnitude < level)[0]
        if below.size == 0 or below[0] == 0:
            raise SimulationError(f"gain does not fall through {level:g} in the sweep")
        index = below[0]
        x = np.log(frequency[index - 1:index + 1])
        y = np.log(magnitude[index - 1:index + 1])
        fraction = (math.log(level) - y[0]) / (y[1] - y[0])
        return math.exp(x[0] + fraction * (x[1] - x[0])), index, fraction

    f3db, _, _ = crossing(a0 / math.sqrt(2))
    ugf, index, fraction = crossing(1.0)
    phase_ugf = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
    excess = -phase_ugf - math.atan(ugf / f3db)
    if not 0 < excess < math.pi / 2:
        raise SimulationError("phase at the unity-gain frequency gives no second pole")
    return {
        "a0": a0,
        "gbw_mhz": a0 * f3db / 1e6,
        "ugf_mhz": ugf / 1e6,
        "p2_mhz": ugf / math.tan(excess) / 1e6,
    }


def vg_poly(output, error, swing=0.45):
    """c1 and c3 of error = c0 + c1 v + c2 v^2 + c3 v^3 over |v| <= swing."""
    inside = np.abs(output) <= swing
    if inside.sum() < 10 or output[inside].min() > -0.9 * swing or output[inside].max() < 0.9 * swing:
        raise SimulationError("the DC sweep does not cover the output swing")
    coefficients = np.polynomial.polynomial.polyfit(output[inside], error[inside], 3)
    return [float(coefficients[1]), float(coefficients[3])]


# the whole set

def simulate(folder, header, netlist, checks=False):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cpu = {}
    blocks = {}

    def run(deck, parameters=None, variables=None, name=None):
        path = prepare(deck, folder, header, netlist, parameters, variables, name)
        figures, seconds = run_deck(path, EXPECTED[deck])
        cpu[name or deck] = seconds
        return figures

    started = time.time()

    # RC of every trim code, and the code whose Rin C1 lies nearest its target
    rc = run("model_rc")
    blocks["rc1"] = series(rc, "rc1", CODES)
    blocks["rc2"] = series(rc, "rc2", CODES)
    trim_code = int(np.argmin(np.abs(np.log(blocks["rc1"]))))
    blocks["trim_code"] = trim_code

    # unit currents, Rin, and the inputs that balance code +1
    dac = run("model_dac")
    blocks["dac1_unit_ua"] = series(dac, "dac1_unit_ua", UNITS)
    blocks["dac2_unit_ua"] = series(dac, "dac2_unit_ua", UNITS)
    blocks["rin_ua_per_v"] = dac["rin_ua_per_v"]
    vin_balance = -dac["dac1_code1_ua"] / dac["rin_ua_per_v"]
    v1_balance = -dac["dac2_code1_ua"] * 1e-6 * 2 * dac["r21_ohm"]
    balance = {"trim_code": trim_code, "vin_balance": vin_balance}

    # int2's output common mode in the resonator loop
    loop = run("model_int2", balance)
    blocks["int2_cm_v"] = loop["int2_cm_v"]

    # open-loop gain of both OTAs
    ota = run("model_ota", dict(balance, v1_balance=v1_balance))
    for key in EXPECTED["model_ota"][1:]:
        blocks[key] = ota[key]
    table = parse_table(folder / "model_ota.dat", 5)
    for ota, column in (("ota1", 1), ("ota2", 3)):
        figures = ota_figures(table[:, 0], table[:, column] + 1j * table[:, column + 1])
        for key, value in figures.items():
            blocks[f"{ota}_{key}"] = value

    # virtual-ground error against the output swing
    run("model_vg", dict(balance, v1_balance=v1_balance))
    table = parse_table(folder / "model_vg.dat", 5)
    blocks["ota1_vg_poly"] = vg_poly(table[:, 1], table[:, 2])
    blocks["ota2_vg_poly"] = vg_poly(table[:, 3], table[:, 4])

    # input-referred noise of the first integrator
    noise = run("model_noise", balance)
    table = parse_table(folder / "model_noise.dat", 2)
    blocks["noise_hz"] = table[:, 0].tolist()
    blocks["noise_nv"] = (table[:, 1] * 1e9).tolist()
    blocks["noise_check_ratio"] = noise["noise_check_ratio"]

    # comparator thresholds at int2's output common mode
    thresholds = run("model_cmp", {"cm": blocks["int2_cm_v"]})
    blocks["thresholds_mv"] = series(thresholds, "thresholds_mv", UNITS)

    # unit delays through the retime cell; the delay grows by about 0.8 ps with
    # every clock of the run whichever unit steps in it, so each unit's step up
    # and its step down, taken in reverse order, are averaged
    retime = run("model_retime")
    blocks.update(unit_delays(retime))

    blocks["cpu_s"] = sum(cpu.values())
    blocks["deck_cpu_s"] = cpu
    blocks["wall_s"] = time.time() - started

    reasons = implausible(blocks)
    if reasons:
        Path(folder, "blocks.rejected.json").write_text(json.dumps(blocks, indent=1) + "\n")
        raise SimulationError("figures out of range, so the decks are not at the loop's "
                              "operating point: " + "; ".join(reasons))

    if checks:
        blocks["checks"] = run_checks(run)
    return blocks


def unit_delays(figures):
    delays = {}
    for dac in ("dac1", "dac2"):
        pairs = zip(series(figures, f"{dac}_rise_ps", UNITS), series(figures, f"{dac}_fall_ps", UNITS))
        delays[f"{dac}_delay_ps"] = [(rise + fall) / 2 for rise, fall in pairs]
    return delays


def run_checks(run):
    """Once-off check of the retime deck's step: a 2 ps step at reltol 1e-4."""
    fine = run("model_retime", variables={"fine": 1}, name="model_retime_fine")
    return {f"{key}_fine": value for key, value in unit_delays(fine).items()}


# figures that cannot come from the loop's operating point

TAPS_MV = [75.0 * (index - 3) for index in range(UNITS)]


def implausible(blocks):
    """Reasons why the figures cannot be those of the blocks in the loop; empty when none."""
    reasons = []

    def outside(key, value, low, high):
        if not low <= value <= high:
            reasons.append(f"{key} = {value:.4g}, outside {low:g} to {high:g}")

    for ota in ("ota1", "ota2"):
        outside(f"{ota}_out_cm_v", blocks[f"{ota}_out_cm_v"], 0.5, 0.7)
        outside(f"{ota}_out_dm_v", blocks[f"{ota}_out_dm_v"], -0.02, 0.02)
        outside(f"{ota}_offset_mv", blocks[f"{ota}_offset_mv"], -30, 30)
        outside(f"{ota}_a0", blocks[f"{ota}_a0"], 20, 1e4)
        outside(f"{ota}_gbw_mhz", blocks[f"{ota}_gbw_mhz"], 50, 5e3)
        outside(f"{ota}_ugf_mhz", blocks[f"{ota}_ugf_mhz"], 50, 5e3)
    outside("int2_cm_v", blocks["int2_cm_v"], 0.5, 0.7)
    outside("noise_check_ratio", blocks["noise_check_ratio"], 0.95, 1.05)

    for index, (threshold, tap) in enumerate(zip(blocks["thresholds_mv"], TAPS_MV)):
        outside(f"thresholds_mv[{index}]", threshold, tap - 40, tap + 40)

    # a unit current far from the others is a circuit to model, not a run to
    # reject, but a delay this far off is a missed crossing
    for key in ("dac1_delay_ps", "dac2_delay_ps"):
        median = float(np.median(blocks[key]))
        for index, value in enumerate(blocks[key]):
            outside(f"{key}[{index}]", value, median - 200, median + 200)
    return reasons


def scalars(blocks):
    for key, value in blocks.items():
        if isinstance(value, (int, float)):
            yield key, value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    environment = os.environ
    try:
        folder = environment["SIGNOFF_DIR"]
        header = environment["SIGNOFF_HEADER"]
        netlist = environment["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"{missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        blocks = simulate(folder, header, netlist, checks="--checks" in argv)
    except SimulationError as error:
        print(f"model_blocks: {error}", file=sys.stderr)
        return 1
    blocks["corner"] = environment.get("SIGNOFF_CORNER", "")
    blocks["seed"] = environment.get("SIGNOFF_SEED", "")
    Path(folder, "blocks.json").write_text(json.dumps(blocks, indent=1) + "\n")
    for key, value in scalars(blocks):
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
