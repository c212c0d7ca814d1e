import pathlib
import re
from collections import defaultdict

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
MAG = ROOT / "build" / "layout" / "dac1.mag"

UNIT = re.compile(r"R([PN])(\d)([a-d])$")
RIN = re.compile(r"RI([PN])(\d)([a-c])$")
GROUNDED = re.compile(r"[DS]\d+$")


def read_array(path):
    """Segment instances of the drawn array, by instance name."""
    if not path.exists():
        pytest.fail(f"{path} is missing: run make layout first")
    text = path.read_text()
    scale = re.search(r"^magscale (\d+) (\d+)$", text, re.M)
    unit_um = 0.01 * int(scale.group(1)) / int(scale.group(2)) if scale else 0.01
    segments = {}
    for match in re.finditer(r"^use dac1_segment\s+(\S+)\n(?:timestamp .*\n)?transform (.*)$", text, re.M):
        a, b, x, d, e, y = (int(v) for v in match.group(2).split())
        segments[match.group(1)] = {"x": x, "y": y, "matrix": (a, b, d, e)}
    labels = {}
    for match in re.finditer(r"^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$", text, re.M):
        x1, _, x2, _ = (int(v) for v in match.groups()[:4])
        labels[match.group(5)] = x1 + x2
    return {"segments": segments, "labels": labels, "unit_um": unit_um}


def kind(name):
    for pattern, what in ((UNIT, "unit"), (RIN, "rin")):
        match = pattern.match(name)
        if match:
            side, index, letter = match.groups()
            return what, side, int(index), letter
    if GROUNDED.match(name):
        return "ground", None, None, None
    return None


def problems(array):
    """Every way in which the array breaks its placement rules, in words."""
    segments, labels, unit_um = array["segments"], array["labels"], array["unit_um"]
    found = []
    unknown = [name for name in segments if kind(name) is None]
    if unknown:
        found.append(f"segments with unknown names: {', '.join(sorted(unknown))}")
        return found

    # one cell, one row, one direction, even pitch
    if len({(s["matrix"], s["y"]) for s in segments.values()}) != 1:
        found.append("segments differ in orientation or height")
    columns = sorted(s["x"] for s in segments.values())
    steps = {b - a for a, b in zip(columns, columns[1:])}
    if len(steps) != 1:
        found.append(f"segment pitch is not even: {sorted(steps)}")
    twice_centre = columns[0] + columns[-1]
    by_x = {s["x"]: name for name, s in segments.items()}
    for end in (columns[0], columns[-1]):
        if kind(by_x[end])[0] != "ground":
            found.append(f"array end at {end} holds {by_x[end]}, not a dummy")

    groups = defaultdict(dict)
    for name, segment in segments.items():
        what, side, index, letter = kind(name)
        if what != "ground":
            groups[what, index, side][letter] = segment["x"]

    # both sides of every unit mirrored about the centre, so its centroid is there
    for index in range(7):
        p, n = groups.get(("unit", index, "P"), {}), groups.get(("unit", index, "N"), {})
        if sorted(p) != list("abcd") or sorted(n) != list("abcd"):
            found.append(f"unit {index}: not four segments a to d on each side")
            continue
        offset = sum(p.values()) + sum(n.values()) - 4 * twice_centre
        if offset:
            found.append(f"unit {index}: centroid {offset / 8 * unit_um:+.3f} um off the array centre")
        if any(p[k] + n[k] != twice_centre for k in "abcd"):
            found.append(f"unit {index}: its P and N sides are not mirrored about the centre")
    for side in "PN":
        strings = [groups.get(("rin", index, side), {}) for index in range(4)]
        if any(sorted(s) != list("abc") for s in strings):
            found.append(f"rin {side}: not four strings of three segments")
    p = sorted(x for index in range(4) for x in groups.get(("rin", index, "P"), {}).values())
    n = sorted(twice_centre - x for index in range(4) for x in groups.get(("rin", index, "N"), {}).values())
    if p != n:
        found.append("rin: the P and N strings are not mirrored about the centre")

    # a switch end must not face the virtual-ground end of the other side, since
    # the extraction holds no coupling between resistor bodies
    ends = {}
    for (what, index, side), letters in groups.items():
        last = "d" if what == "unit" else "c"
        ends[letters[last]] = ("ground end", side, what, index)
        if what == "unit":
            ends[letters["a"]] = ("switch end", side, what, index)
    pitch = min(steps) if steps else 0
    for x, (end, side, what, index) in ends.items():
        if end != "switch end":
            continue
        for neighbour in (x - pitch, x + pitch):
            other = ends.get(neighbour)
            if other and other[0] == "ground end" and other[1] != side:
                found.append(f"switch end of unit {index} {side} faces the virtual-ground end of "
                             f"{other[2]} {other[3]} {other[1]}")

    # virtual-ground buses tapped at the centre
    for port in ("OUTP", "OUTN"):
        if labels.get(port) != twice_centre:
            found.append(f"{port} is not tapped at the array centre")
    return found


def exchange(text, first, second):
    """A copy of a .mag text with two groups of segments in each other's places."""
    places = {}
    for match in re.finditer(r"^use dac1_segment\s+(\S+)\n(?:timestamp .*\n)?transform \S+ \S+ (-?\d+)", text, re.M):
        places[match.group(1)] = match.group(2)
    swap = {}
    for letter in "abcd":
        a, b = first + letter, second + letter
        swap[a], swap[b] = places[b], places[a]

    def move(match):
        name = match.group(1)
        if name not in swap:
            return match.group(0)
        return match.group(0)[:match.start(3) - match.start(0)] + swap[name]

    return re.sub(r"^use dac1_segment\s+(\S+)\n(timestamp .*\n)?transform \S+ \S+ (-?\d+)", move, text, flags=re.M)


def test_drawn_array_is_common_centroid():
    array = read_array(MAG)
    assert len(array["segments"]) == 98
    found = problems(array)
    assert not found, "\n".join(found)


def test_exchanged_groups_are_caught(tmp_path):
    drawn = read_array(MAG)["segments"]
    copy = tmp_path / "dac1.mag"
    copy.write_text(exchange(MAG.read_text(), "RP6", "RN5"))
    moved = read_array(copy)
    assert moved["segments"]["RP6a"]["x"] == drawn["RN5a"]["x"]
    found = problems(moved)
    assert any(line.startswith("unit 6: centroid") for line in found)
    assert any(line.startswith("unit 5: centroid") for line in found)


def arranged(order):
    """Segments and centre taps of an order such as 'D2 P6+4 N5+4 ...', one column apart."""
    segments = {}
    column = 0
    for group in order.split():
        name, direction, length = group[:-2], group[-2], int(group[-1])
        letters = "abcd"[:length]
        if direction == "-":
            letters = letters[::-1]
        for letter in letters:
            label = f"D{column}" if name == "D" else name + letter
            segments[label] = {"x": 300 * column, "y": 0, "matrix": (1, 0, 0, 1)}
            column += 1
    centre = 300 * (column - 1)
    return {"segments": segments, "labels": {"OUTP": centre, "OUTN": centre}, "unit_um": 0.005}


def test_switch_end_beside_the_other_ground_end_is_caught():
    # the order drawn before the grounded strips, every unit of a half in one direction
    before = ("D+2 RP6+4 RN5+4 RP4+4 RN3+4 RP2+4 RN1+4 RP0+4 RIP0+3 RIN0+3 RIP1+3 RIN1+3 "
              "RIP2-3 RIN2-3 RIP3-3 RIN3-3 RN0-4 RP1-4 RN2-4 RP3-4 RN4-4 RP5-4 RN6-4 D+2")
    found = problems(arranged(before))
    assert not any("centroid" in line or "mirrored" in line for line in found)
    assert "switch end of unit 5 N faces the virtual-ground end of unit 6 P" in found


def test_missing_layout_is_reported(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing: run make layout first"):
        read_array(tmp_path / "dac1.mag")
