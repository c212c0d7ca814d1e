"""Model bench: block simulations at this corner and sample, then the model.

    python3 -m model.bench [--blocks blocks.json] [--capture-clocks N]

Without --blocks it runs model.blocks in $SIGNOFF_DIR first.  It chooses the
trim code from a -20 dBFS capture taken at TRIM 15, estimates both DACs' unit
errors from a two-tone capture, and reads a -6 dBFS tone at 1 MHz before and
after correction, once with the kit's draws alone and once with a planted set
on top of them.
"""

import argparse
import contextlib
import io
import json
import os
import sys
import tempfile
import time

import numpy as np

from measure import spectrum as measure_spectrum

from . import correction, estimator, modulator, trim

UNITS = modulator.UNITS
TONE_HZ = 1e6
TONE_DBFS = -6.0
TONE_CLOCKS = 1 << 18
# chosen by the recovery sweep (doc/model.rst): the worst unit over the twelve
# samples reads 0.074 here at 2^21 clocks, 0.097 at 3.2 and 3.6 MHz
CAPTURE_TONES_HZ = (3.4e6, 3.8e6)
CAPTURE_DBFS = -10.0
CAPTURE_CLOCKS = 1 << 21
VOID_HZ = 60e3
JITTER_S = 3e-12
PLANTED_FLOOR1 = 0.005
PLANTED_FLOOR2 = 0.03
# each integrator's closed-loop pole sits where the OTA's loaded gain crosses
# its high-frequency feedback: C1 alone for int1, Rz over Rz plus the input
# resistors in parallel for int2
FEEDBACK2 = 2.994 / (2.994 + 2.5)


def planted_set(floor, rng):
    """Zero-mean unit errors, each at least floor and at most about twice it."""
    while True:
        values = rng.choice([-1.0, 1.0], UNITS) * rng.uniform(floor, 2 * floor, UNITS)
        values -= values.mean()
        if np.all(np.abs(values) >= floor):
            return values


def unit_errors(blocks):
    errors = []
    for dac in (1, 2):
        current = np.asarray(blocks[f"dac{dac}_unit_ua"], float)
        if current.shape != (UNITS,) or np.any(current <= 0):
            raise ValueError(f"dac{dac}_unit_ua must hold seven positive currents")
        errors.append(current / current.mean() - 1)
    return errors


def input_units_per_volt(blocks):
    """Input units of one differential volt, from Rin against the DAC1 unit."""
    unit = np.mean(blocks["dac1_unit_ua"])
    return blocks["rin_ua_per_v"] / (unit / 2)


def loop_from_blocks(blocks, code, duty=0.5, error1=None, error2=None):
    """The model's loop at a trim code, every figure from the block runs."""
    kit1, kit2 = unit_errors(blocks)
    per_volt = input_units_per_volt(blocks)
    noise_hz = np.asarray(blocks["noise_hz"], float)
    noise_units = np.asarray(blocks["noise_nv"], float) * 1e-9 * per_volt
    delay1 = duty + np.asarray(blocks["dac1_delay_ps"], float) * 1e-12 * modulator.CLOCK_HZ
    delay2 = duty + np.asarray(blocks["dac2_delay_ps"], float) * 1e-12 * modulator.CLOCK_HZ
    clock_s = 1 / modulator.CLOCK_HZ
    cubic1 = blocks["ota1_vg_poly"][1] * modulator.INT1_VOLTS ** 3 / modulator.INPUT_VOLTS
    cubic2 = blocks["ota2_vg_poly"][1] * modulator.INT2_VOLTS ** 3 / modulator.INT1_VOLTS
    return modulator.Loop(
        rc1=float(blocks["rc1"][code]), rc2=float(blocks["rc2"][code]),
        delay1=delay1, delay2=delay2,
        error1=kit1 if error1 is None else error1, error2=kit2 if error2 is None else error2,
        thresholds=np.asarray(blocks["thresholds_mv"], float) * 1e-3 / modulator.INT2_VOLTS,
        gain1=float(blocks["ota1_a0"]), gain2=float(blocks["ota2_a0"]),
        wcl1=2 * np.pi * blocks["ota1_ugf_mhz"] * 1e6 * clock_s,
        wcl2=2 * np.pi * blocks["ota2_ugf_mhz"] * 1e6 * clock_s * FEEDBACK2,
        cubic1=cubic1, cubic2=cubic2,
        jitter=JITTER_S / clock_s,
        noise_hz=noise_hz, noise_units=noise_units,
        input_scale=per_volt * modulator.INPUT_VOLTS)


def correct(run, outer, inner):
    """Windowed spectra of the output before and after correction.

    The correction is dsm_cal's own fixed-point arithmetic (model.correction),
    y = v + E1 + H2(Er), so that only NTF E1 is left."""
    window = estimator.periodic_hann(len(run.codes))
    raw = np.fft.rfft(window * run.output)
    fixed = correction.corrected(run.codes, outer, inner)
    return raw, np.fft.rfft(window * fixed)


def tone_run(loop, seed):
    amplitude = UNITS * 10 ** (TONE_DBFS / 20)
    return modulator.simulate(loop, TONE_CLOCKS, tones=[(amplitude, TONE_HZ, 0.0)], seed=seed)


def capture_run(loop, clocks, seed):
    amplitude = UNITS * 10 ** (CAPTURE_DBFS / 20)
    tones = [(amplitude, CAPTURE_TONES_HZ[0], 0.0), (amplitude, CAPTURE_TONES_HZ[1], 1.0)]
    return modulator.simulate(loop, clocks, tones=tones, seed=seed)


def tone_figures(spectrum):
    tone_bin = int(round(TONE_HZ / modulator.CLOCK_HZ * TONE_CLOCKS))
    band_bin = int(round(modulator.BAND_HZ / modulator.CLOCK_HZ * TONE_CLOCKS))
    return measure_spectrum.tone_figures(spectrum, tone_bin, band_bin)


def calibrate(loop, clocks, seed):
    """Tables from a two-tone capture, as the product is calibrated.

    The capture is written in the capture format and read by the estimator
    command with its defaults (the datasheet's calibration, step 2), which
    knows nothing of this loop."""
    capture = capture_run(loop, clocks, seed)
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "capture.txt")
        estimator.write_capture(path, capture.codes, CAPTURE_TONES_HZ)
        tables = os.path.join(folder, "tables")
        printed = io.StringIO()
        with contextlib.redirect_stdout(printed):
            status = estimator.main([path, "--out", tables])
        if status != 0:
            raise RuntimeError("the estimator command wrote no tables for the model's capture")
        outer = np.loadtxt(os.path.join(tables, "outer.table"))[:, 1]
        inner = np.loadtxt(os.path.join(tables, "inner.table"))[:, 1]
    rc = [line.split()[1] for line in printed.getvalue().splitlines() if line.startswith("rc ")]
    if len(rc) != 1:
        raise RuntimeError("the estimator command printed no RC")
    return outer, inner, capture, float(rc[0])


def model_figures(blocks, sample=0, capture_clocks=CAPTURE_CLOCKS, duty=0.5, library=None):
    figures = {}
    kit1, kit2 = unit_errors(blocks)

    # trim: reset code, low-level capture, chooser
    reset = loop_from_blocks(blocks, trim.RESET_CODE, duty)
    choice = trim.choose(trim.capture(reset, seed=100 + sample), library)
    code = choice.code
    figures["trim_code"] = code
    figures["trim_rc_at_reset"] = choice.rc_at_reset
    figures["rc1_at_code"] = float(blocks["rc1"][code])
    loop = loop_from_blocks(blocks, code, duty)

    # kit draws and the extracted array alone
    outer, inner, capture, figures["estimator_rc"] = calibrate(loop, capture_clocks, 200 + sample)
    figures["capture_int1_peak_v"] = capture.int1_peak * modulator.INT1_VOLTS
    figures["capture_int2_peak_v"] = capture.int2_peak * modulator.INT2_VOLTS
    raw, corrected = correct(tone_run(loop, 300 + sample), outer, inner)
    _, figures["sfdr_uncal_db"] = tone_figures(raw)
    figures["sndr_db"], figures["sfdr_cal_db"] = tone_figures(corrected)

    # planted set on top
    rng = np.random.default_rng([sample, 11])
    known1 = kit1 + planted_set(PLANTED_FLOOR1, rng)
    known2 = kit2 + planted_set(PLANTED_FLOOR2, rng)
    planted = loop.copy(error1=known1, error2=known2)
    outer, inner, _, figures["estimator_rc_planted"] = calibrate(planted, capture_clocks, 400 + sample)
    ratio1 = estimator.error_ratio(outer, known1)
    ratio2 = estimator.error_ratio(outer + inner, known2)
    figures["unit_error_ratio_dac1"] = ratio1
    figures["unit_error_ratio_dac2"] = ratio2
    figures["unit_error_ratio"] = max(ratio1, ratio2)
    raw, corrected = correct(tone_run(planted, 500 + sample), outer, inner)
    _, figures["sfdr_planted_uncal_db"] = tone_figures(raw)
    _, figures["sfdr_planted_cal_db"] = tone_figures(corrected)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench")
    parser.add_argument("--blocks", help="blocks.json of an earlier block run")
    parser.add_argument("--capture-clocks", type=int, default=CAPTURE_CLOCKS)
    args = parser.parse_args(argv)
    started = time.process_time()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if args.blocks:
        with open(args.blocks) as handle:
            blocks = json.load(handle)
    else:
        from . import blocks as block_runs
        blocks = block_runs.simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    figures = model_figures(blocks, sample, args.capture_clocks)
    figures["model_cpu_s"] = time.process_time() - started
    figures["cpu_s"] = figures["model_cpu_s"] + float(blocks.get("cpu_s", 0.0))
    report(figures)
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main, prog):
    """Exit non-zero with the reason when a simulation or a figure fails."""
    try:
        sys.exit(main())
    except (OSError, KeyError, ValueError, RuntimeError) as error:
        print(f"{prog}: {error!r}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run(main, "model.bench")
