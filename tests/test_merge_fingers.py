import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import merge_fingers  # noqa: E402

CASE = pathlib.Path(__file__).parent / "cases" / "fingers.spice"


def merged():
    lines = merge_fingers.logical_lines(CASE.read_text())
    return merge_fingers.merge(lines)


def test_parallel_fingers_become_m_copies_with_mean_areas():
    out, fingers, devices = merged()
    assert (fingers, devices) == (4, 2)
    first = next(line for line in out if line.startswith("X0 "))
    words = dict(w.split("=") for w in first.split()[6:])
    assert first.split()[1:6] == ["Y", "A", "VSS", "VSS", "sg13_lv_nmos"]
    assert words["m"] == "3"
    assert words["w"] == "5u" and words["l"] == "0.3u"
    # drain on Y: 1p, 1p (X1 has Y as its source) and 1p; source on VSS: 2p, 3p, 2p
    assert float(words["ad"]) == pytest.approx(1e-12)
    assert float(words["as"]) == pytest.approx(7e-12 / 3)
    assert float(words["pd"]) == pytest.approx(6e-6)
    assert float(words["ps"]) == pytest.approx(26e-6 / 3)


def test_other_lines_and_other_gates_are_kept():
    out, _, _ = merged()
    assert any(line.startswith("X3 Y B VSS VSS") and "m=1" in line for line in out)
    assert "X4 Y VDD VSS rppd l=7u w=2u" in out
    assert "C0 Y VSS 1.5f" in out
    assert not any(line.startswith(("X1 ", "X2 ")) for line in out)


def test_a_device_with_fingers_already_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 Y A VSS VSS sg13_lv_nmos w=10u l=0.3u ng=2"])


def test_an_unreadable_value_is_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 Y A VSS VSS sg13_lv_nmos ad=1x w=5u l=0.3u"])
