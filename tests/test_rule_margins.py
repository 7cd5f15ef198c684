# Latch-up and wide-metal space margins

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import readback  # noqa: E402
import rule_margins  # noqa: E402
from scripts import run_script  # noqa: E402

# kit layer numbers, typed out here so that a wrong number in the script shows
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]


class Drawing:
    """A test layout with one N+ area, a contacted tie beside it and a small via tower."""

    def __init__(self, tie_x=3.0, top_metal="Metal2"):
        self.boxes = []
        if tie_x is not None:
            self.nplus(0.0, 0.0, 0.5, 2.0)
            self.tie(tie_x, 0.0)
        self.tower(-20.0, -20.0, top_metal)

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, (x1, y1, x2, y2)))

    def nplus(self, x1, y1, x2, y2):
        self.add("Activ", x1, y1, x2, y2)

    def tie(self, x, y, contacted=True):
        self.add("Activ", x, y, x + 2.0, y + 2.0)
        self.add("pSD", x - 0.2, y - 0.2, x + 2.2, y + 2.2)
        if contacted:
            self.add("Cont", x + 0.9, y + 0.9, x + 1.06, y + 1.06)
            self.add("Metal1", x + 0.8, y + 0.8, x + 1.16, y + 1.16)

    def tower(self, x, y, up_to):
        for name in STACK[: STACK.index(up_to) + 1]:
            self.add(name, x, y, x + 0.3, y + 0.3)

    def lines(self, layer, x, y, width, length, gap, shift=0.0):
        """Draw two parallel lines along x with the given gap, the upper one shifted along x."""
        self.add(layer, x, y, x + length, y + width)
        self.add(layer, x + shift, y + width + gap, x + shift + length, y + 2 * width + gap)

    def write(self, path, skip=()):
        layout = kdb.Layout()
        layout.dbu = 0.001
        top = layout.create_cell("unit_array")
        for name, box in self.boxes:
            if name not in skip:
                top.shapes(layout.layer(*LAYER[name])).insert(kdb.DBox(*box))
        layout.write(str(path))
        return path


def measure(drawing, folder):
    path = drawing.write(Path(folder) / "unit_array.gds")
    return rule_margins.measure(path)


def worst_margin(spaces):
    return min(space.closest_um - space.rule.space_um for space in spaces if space.closest_um is not None)


def violations(spaces):
    return sum(len(space.violations) for space in spaces)


def run(gds, *options):
    return run_script("layout/rule_margins.py", Path(gds).parent, "--gds", gds, *options)


@pytest.mark.parametrize("distance, count", [(19.0, 0), (21.0, 1)])
def test_tie_distance(tmp_path, distance, count):
    lu, _ = measure(Drawing(tie_x=distance), tmp_path)
    print(f"tie at {distance} um: worst {lu.worst_um} um, {lu.violations} pieces beyond")
    assert lu.worst_um == pytest.approx(distance, abs=0.005)
    assert lu.violations == count


def test_tie_distance_is_euclidean(tmp_path):
    drawing = Drawing(tie_x=None)

    # place the tie corner 9 um right of and 12 um above the far N+ corner
    drawing.nplus(0.0, 0.0, 0.5, 0.5)
    drawing.tie(9.0, 12.0)
    lu, _ = measure(drawing, tmp_path)
    print(f"diagonal tie: worst {lu.worst_um} um")
    assert lu.worst_um == pytest.approx(15.0, abs=0.005)


def test_worst_tie_distance_in_both_orders(tmp_path):
    for left, right, label in [(12.0, 17.0, "near left"), (17.0, 12.0, "near right")]:
        drawing = Drawing(tie_x=None)
        drawing.tie(0.0, 0.0)
        drawing.nplus(-left - 0.5, 0.0, -left, 2.0)
        drawing.nplus(2.0 + right, 0.0, 2.5 + right, 2.0)
        lu, _ = measure(drawing, tmp_path)
        print(f"{label}: worst {lu.worst_um} um")
        assert lu.worst_um == pytest.approx(17.5, abs=0.005)
        assert lu.violations == 0


def test_uncontacted_tie_does_not_count(tmp_path):
    drawing = Drawing(tie_x=21.0)
    drawing.tie(3.0, 0.0, contacted=False)
    lu, _ = measure(drawing, tmp_path)
    assert lu.worst_um == pytest.approx(21.0, abs=0.005)
    assert lu.violations == 1


def test_nplus_in_nwell_is_left_out(tmp_path):
    drawing = Drawing(tie_x=3.0)
    drawing.nplus(60.0, 0.0, 62.0, 2.0)
    drawing.add("NWell", 59.0, -1.0, 63.0, 3.0)
    lu, _ = measure(drawing, tmp_path)
    assert lu.worst_um == pytest.approx(3.0, abs=0.005)


@pytest.mark.parametrize("layer, gap, count", [
    ("Metal1", 0.21, 1), ("Metal1", 0.23, 0),
    ("Metal2", 0.23, 1), ("Metal2", 0.25, 0),
    ("Metal4", 0.23, 1), ("Metal5", 0.25, 0),
])
def test_wide_line_space(tmp_path, layer, gap, count):
    drawing = Drawing(top_metal="Metal5")
    drawing.lines(layer, 10.0, 10.0, 0.5, 5.0, gap)
    _, spaces = measure(drawing, tmp_path)
    required = 0.22 if layer == "Metal1" else 0.24
    print(f"{layer} lines {gap} um apart: worst margin {worst_margin(spaces):.3f}, {violations(spaces)} violations")
    assert violations(spaces) == count
    assert worst_margin(spaces) == pytest.approx(gap - required, abs=1e-6)


def test_narrow_lines_and_short_runs_are_left_out(tmp_path):
    drawing = Drawing()
    drawing.lines("Metal1", 10.0, 10.0, 0.3, 5.0, 0.21)
    drawing.lines("Metal1", 10.0, 20.0, 0.5, 5.0, 0.21, shift=4.1)
    drawing.lines("Metal2", 10.0, 30.0, 0.39, 5.0, 0.2)
    _, spaces = measure(drawing, tmp_path)
    assert violations(spaces) == 0
    assert all(space.closest_um is None for space in spaces)


def test_run_just_above_one_micron_counts(tmp_path):
    drawing = Drawing()
    drawing.lines("Metal1", 10.0, 20.0, 0.5, 5.0, 0.21, shift=3.9)
    _, spaces = measure(drawing, tmp_path)
    assert violations(spaces) == 1


def test_wide_line_beside_narrow_line(tmp_path):
    drawing = Drawing()
    drawing.add("Metal1", 10.0, 10.0, 15.0, 10.5)
    drawing.add("Metal1", 10.0, 10.71, 15.0, 10.91)
    _, spaces = measure(drawing, tmp_path)
    assert violations(spaces) == 1
    assert worst_margin(spaces) == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("gap, count", [(0.5, 1), (0.65, 0)])
def test_very_wide_plates(tmp_path, gap, count):
    drawing = Drawing()
    drawing.lines("Metal1", 10.0, 10.0, 11.0, 12.0, gap)
    _, spaces = measure(drawing, tmp_path)
    print(f"plates {gap} um apart: worst margin {worst_margin(spaces):.3f}")
    assert violations(spaces) == count
    assert worst_margin(spaces) == pytest.approx(gap - 0.6, abs=1e-6)


@pytest.mark.parametrize("length, gap, count", [(60.0, 4.9, 1), (60.0, 5.1, 0), (40.0, 4.9, 0)])
def test_top_metal_space(tmp_path, length, gap, count):
    drawing = Drawing(top_metal="TopMetal2")
    drawing.lines("TopMetal2", 10.0, 10.0, 6.0, length, gap)
    _, spaces = measure(drawing, tmp_path)
    assert violations(spaces) == count
    if length > 50.0:
        assert worst_margin(spaces) == pytest.approx(gap - 5.0, abs=1e-6)


def test_worst_margin_in_both_orders(tmp_path):
    for first, second in [(0.25, 0.30), (0.30, 0.25)]:
        drawing = Drawing()
        drawing.lines("Metal1", 10.0, 10.0, 0.5, 5.0, first)
        drawing.lines("Metal1", 10.0, 20.0, 0.5, 5.0, second)
        _, spaces = measure(drawing, tmp_path)
        print(f"Metal1 gaps {first} and {second}: worst margin {worst_margin(spaces):.3f}")
        assert worst_margin(spaces) == pytest.approx(0.03, abs=1e-6)

    for metal1, metal2, expected in [(0.25, 0.26, 0.02), (0.23, 0.28, 0.01)]:
        drawing = Drawing()
        drawing.lines("Metal1", 10.0, 10.0, 0.5, 5.0, metal1)
        drawing.lines("Metal2", 10.0, 20.0, 0.5, 5.0, metal2)
        _, spaces = measure(drawing, tmp_path)
        print(f"Metal1 gap {metal1}, Metal2 gap {metal2}: worst margin {worst_margin(spaces):.3f}")
        assert worst_margin(spaces) == pytest.approx(expected, abs=1e-6)


def test_script_prints_figures(tmp_path):
    drawing = Drawing(tie_x=21.0)
    drawing.lines("Metal1", 10.0, 10.0, 0.5, 5.0, 0.21)
    drawing.lines("Metal2", 10.0, 20.0, 0.5, 5.0, 0.30)
    result = run(drawing.write(tmp_path / "unit_array.gds"))
    assert result.returncode == 0
    assert result.figures == {
        "lu_b_worst_um": pytest.approx(21.0, abs=0.005),
        "lu_b_violations": 1,
        "wide_space_violations": 1,
        "wide_space_worst_margin_um": pytest.approx(-0.01, abs=1e-6),
    }


@pytest.mark.parametrize("skip", [["pSD"], ["Cont"], ["Activ"], ["Via1"]])
def test_missing_layer_fails(tmp_path, skip):
    drawing = Drawing()
    drawing.lines("Metal2", 10.0, 20.0, 0.5, 5.0, 0.30)
    result = run(drawing.write(tmp_path / "unit_array.gds", skip=skip))
    assert result.returncode != 0
    assert not result.figures
    assert skip[0] in result.stdout


def test_missing_or_garbled_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds").returncode != 0
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    assert run(garbled).returncode != 0


def test_layers_come_from_readback():
    assert all(readback.LAYERS[name] == LAYER[name][0] for name in LAYER)


@pytest.mark.parametrize("transistors, accepted", [(2, True), (3, False)])
def test_gate_count_against_the_netlist(tmp_path, transistors, accepted):
    drawing = Drawing()
    for x in (30.0, 40.0):
        drawing.add("Activ", x, 0.0, x + 3.0, 5.0)
        drawing.add("GatPoly", x + 1.0, -0.5, x + 2.0, 5.5)
    gds = drawing.write(tmp_path / "unit_array.gds")
    lines = [f"X{n} t0 vbias vssa vssa sg13_hv_nmos w=5u l=1u" for n in range(transistors)]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join(lines) + "\n")
    result = run(gds, "--netlist", str(netlist))
    assert (result.returncode == 0) == accepted
    assert ("lu_b_worst_um" in result.figures) == accepted
