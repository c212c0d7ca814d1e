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


def loop_figures():
    figures = {
        "ota1_out_cm_v": 0.626, "ota1_out_dm_v": 1e-14, "ota1_offset_mv": -0.4,
        "ota1_a0": 176.4, "ota1_gbw_mhz": 615.0, "ota1_ugf_mhz": 434.0,
        "ota2_out_cm_v": 0.615, "ota2_out_dm_v": -1e-14, "ota2_offset_mv": 0.53,
        "ota2_a0": 230.4, "ota2_gbw_mhz": 427.0, "ota2_ugf_mhz": 636.0,
        "int2_cm_v": 0.615, "noise_check_ratio": 1.0,
        "thresholds_mv": [-197.8, -130.7, -62.8, -5.8, 61.7, 129.6, 200.4],
        "dac1_unit_ua": [12.88, 12.87, 12.88, 12.87, 12.88, 12.86, 12.90],
        "dac2_unit_ua": [11.76, 11.77, 11.78, 11.74, 11.76, 11.76, 11.77],
        "dac1_delay_ps": [510.0, 507.8, 521.5, 514.6, 513.4, 509.3, 515.2],
        "dac2_delay_ps": [537.7, 538.3, 544.3, 541.7, 544.6, 540.3, 544.5],
    }
    return figures


def test_loop_figures_pass():
    assert blocks.implausible(loop_figures()) == []


def test_transient_operating_point_is_caught():
    # model_ota with KLU at ss_cold, mismatch sample 1, when its DC search fell
    # back on the transient op: the differential hold had not settled
    figures = loop_figures()
    figures.update(ota1_out_cm_v=0.542, ota1_out_dm_v=-1.051, ota1_offset_mv=-11116.9,
                   ota2_out_cm_v=0.536, ota2_out_dm_v=1.071, ota2_offset_mv=2034.4)
    reasons = " ".join(blocks.implausible(figures))
    for key in ("ota1_out_dm_v", "ota1_offset_mv", "ota2_out_dm_v", "ota2_offset_mv"):
        assert key in reasons
    assert "ota1_out_cm_v" not in reasons


def test_collapsed_gain_is_caught():
    # the same sample on the earlier hold (1 MH from each output to the
    # opposite input), whose transient op read OTA1 as a gain of 5.87
    figures = loop_figures()
    figures.update(ota1_a0=5.87, ota2_gbw_mhz=6.17, ota2_ugf_mhz=6.18)
    reasons = " ".join(blocks.implausible(figures))
    for key in ("ota1_a0", "ota2_gbw_mhz", "ota2_ugf_mhz"):
        assert key in reasons


@pytest.mark.parametrize("key, index, value", [
    ("thresholds_mv", 6, 270.0),
    ("dac2_delay_ps", 0, 900.0),
])
def test_stray_unit_is_caught(key, index, value):
    figures = loop_figures()
    figures[key][index] = value
    reasons = blocks.implausible(figures)
    assert len(reasons) == 1
    assert reasons[0].startswith(f"{key}[{index}] = ")


def test_a_unit_of_its_own_current_is_modelled_not_rejected():
    figures = loop_figures()
    figures["dac2_unit_ua"][3] *= 1.15
    figures["dac1_delay_ps"][6] += 60
    assert blocks.implausible(figures) == []


def test_unit_delays_average_both_steps():
    figures = {f"{dac}_{edge}_ps_{index}": 350.0 + index + (4.0 if edge == "fall" else 0.0)
               for dac in ("dac1", "dac2") for edge in ("rise", "fall") for index in range(blocks.UNITS)}
    delays = blocks.unit_delays(figures)
    assert delays["dac1_delay_ps"] == [352.0 + index for index in range(blocks.UNITS)]
