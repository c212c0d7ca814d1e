import pytest

from model import blocks

EXPECTED = ["rin_ua_per_v", "dac1_unit_ua_0", "dac1_unit_ua_1"]

COMPLETE = """
Circuit: model_dac: current step of every DAC unit
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
dac1_unit_ua_0 = 14.1153
dac1_unit_ua_1 = 14.0987
rin_ua_per_v = 63.4869
"""


def test_complete_log_parses():
    figures = blocks.parse_log(COMPLETE, EXPECTED)
    assert figures == {"dac1_unit_ua_0": 14.1153, "dac1_unit_ua_1": 14.0987, "rin_ua_per_v": 63.4869}


def test_missing_figure_raises():
    log = COMPLETE.replace("dac1_unit_ua_1 = 14.0987\n", "")
    with pytest.raises(blocks.SimulationError, match="dac1_unit_ua_1"):
        blocks.parse_log(log, EXPECTED)


@pytest.mark.parametrize("value", ["", "1.2.3", "nan", "inf", "1e9"])
def test_garbled_figure_raises(value):
    log = COMPLETE.replace("rin_ua_per_v = 63.4869", f"rin_ua_per_v = {value}")
    with pytest.raises(blocks.SimulationError, match="rin_ua_per_v"):
        blocks.parse_log(log, EXPECTED)


def test_ngspice_error_raises():
    log = COMPLETE + "Error: RHS \"inoise_spectrum\" invalid\n"
    with pytest.raises(blocks.SimulationError, match="simulation failed"):
        blocks.parse_log(log, EXPECTED)


def test_table_parses(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text(" frequency gain gain\n 1e3 175.5 -0.05\n 1e4 175.4 -0.5\n")
    table = blocks.parse_table(path, 3)
    assert table.shape == (2, 3)
    assert table[1, 1] == 175.4


def test_short_table_raises(tmp_path):
    path = tmp_path / "gain.dat"
    path.write_text(" frequency gain gain\n 1e3 175.5\n 1e4 175.4 -0.5\n")
    with pytest.raises(blocks.SimulationError):
        blocks.parse_table(path, 3)
