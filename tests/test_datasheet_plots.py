import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import datasheet_plots  # noqa: E402


def test_loop_curves_known_margin():
    # integrator with a pole at its own unity-gain frequency: 45 degrees of margin
    pole = 2 * np.pi * 500e6
    frequency = np.logspace(4, np.log10(2e10), 254)
    s = 2j * np.pi * frequency
    gain = np.sqrt(2) * pole / s / (1 + s / pole)
    # equal ratios t give a Tian loop gain of (t - 1) / 2
    ratio = 2 * gain + 1
    magnitude, phase, ugf, pm, reference = datasheet_plots.loop_curves(frequency, ratio, ratio)
    assert ugf == pytest.approx(500e6, rel=0.01)
    assert pm == pytest.approx(45.0, abs=0.5)
    assert reference == pytest.approx(-180.0, abs=0.5)
    assert magnitude[0] == pytest.approx(20 * np.log10(np.sqrt(2) * 500e6 / 1e4), abs=0.01)
    assert phase[0] == pytest.approx(-90.0, abs=0.1)


def test_level_figures():
    clocks = 1 << 12
    tone = 7 * 10 ** (-6 / 20) * np.sin(2 * np.pi * 32 * np.arange(clocks) / clocks)
    window = datasheet_plots.measure_spectrum.periodic_hann(clocks)
    level = datasheet_plots.dbfs(np.fft.rfft(window * tone), clocks)
    assert level.max() == pytest.approx(-6.0, abs=0.01)
    assert int(np.argmax(level)) == 32
    assert datasheet_plots.peak_of([-20, -10, 0], [50.0, 60.0, 55.0]) == (60.0, -10.0)
    with pytest.raises(ValueError):
        datasheet_plots.peak_of([-20, -10], [50.0, float("nan")])


def test_missing_and_garbled_inputs(tmp_path):
    garbled = tmp_path / "ota1_loop.dat"
    garbled.write_text(" frequency tv tv ti ti\n 1e4 2.0 0.1 x 0.2\n")
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_loop(garbled)
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_loop(tmp_path / "absent.dat")

    blocks = tmp_path / "blocks.json"
    blocks.write_text(json.dumps({"dac1_unit_ua": [10.0] * 7}))
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_blocks(blocks)
    blocks.write_text('{"dac1_unit_ua": [10.0, ')
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.read_blocks(blocks)

    # a failed run leaves neither figures nor plots
    figures = tmp_path / "figures.txt"
    figures.write_text("peak_sndr_db = 99\n")
    with pytest.raises(datasheet_plots.InputError):
        datasheet_plots.main(["--blocks", str(blocks),
                              "--loop", str(tmp_path / "ota1_loop.dat"),
                              "--doc", str(tmp_path), "--figures", str(figures)])
    assert not figures.exists()
    assert not list(tmp_path.glob("*.png"))
