# Layout readback against the placement table

import os
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as kdb
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import readback  # noqa: E402
from scripts import run_script  # noqa: E402

# kit layer numbers, typed out here so that a wrong number in the script shows
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
THICK_OXIDE = (44, 0)

PITCH_X = 8.0
PITCH_Y = 10.0
BUS_PITCH = 1.5

# two rows of four units, every group of two
PLAN = [["t0", "t1", "t2", "t3"],
        ["t3", "t2", "t1", "t0"]]


def gate_centre(row, col):
    return col * PITCH_X + 4.0, row * PITCH_Y + 5.0


def draw_array(path, plan, skip=()):
    """Draw units of W 5 um and L 2 um with drain buses on Metal3 and a grounded dummy a row."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("unit_array")

    def box(layer, x1, y1, x2, y2):
        if layer not in skip:
            top.shapes(layout.layer(*layer)).insert(kdb.DBox(x1, y1, x2, y2))

    def label(layer, name, x, y):
        top.shapes(layout.layer(*layer)).insert(kdb.DText(name, kdb.DTrans(x, y)))

    def contact(x, y):
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    rows, cols = len(plan), len(plan[0])
    groups = sorted({group for line in plan for group in line}, key=lambda name: int(name[1:]))
    right = (cols + 1) * PITCH_X + 1.0
    bus_base = rows * PITCH_Y + 2.0

    for row in range(rows):
        for col in range(cols + 1):
            x, y = gate_centre(row, col)
            dummy = col == cols

            # mirror odd columns, so that drain and source swap sides
            side = -1 if col % 2 else 1
            drain_x, source_x = x - side * 1.9, x + side * 1.9

            # draw the device
            box(ACTIV, x - 2.5, y - 2.5, x + 2.5, y + 2.5)
            box(GATPOLY, x - 1.0, y - 3.0, x + 1.0, y + 3.9)
            contact(x, y + 3.5)
            contact(drain_x, y)
            contact(source_x, y)
            box(METAL1, x - 0.3, y + 3.2, x + 0.3, y + 3.8)
            box(METAL1, source_x - 0.2, y - 4.4, source_x + 0.2, y + 0.2)

            if dummy:
                box(METAL1, drain_x - 0.2, y - 4.4, drain_x + 0.2, y + 0.2)
                box(METAL1, x + 2.8, y - 4.4, x + 3.1, y + 3.8)
                box(METAL1, x, y + 3.2, x + 3.1, y + 3.8)
                continue

            # join the drain through a Metal2 strap to its bus
            strap = drain_x - side * (1.1 + 0.6 * row)
            bus_y = bus_base + BUS_PITCH * groups.index(plan[row][col])
            box(METAL1, min(strap, drain_x) - 0.2, y - 0.2, max(strap, drain_x) + 0.2, y + 0.2)
            box(VIA1, strap - 0.1, y - 0.1, strap + 0.1, y + 0.1)
            box(METAL2, strap - 0.2, y - 0.2, strap + 0.2, bus_y + 0.2)
            box(VIA2, strap - 0.1, bus_y - 0.1, strap + 0.1, bus_y + 0.1)

        # join gates to vbias and sources to vssa
        y = row * PITCH_Y + 5.0
        box(METAL1, -1.0, y + 3.6, cols * PITCH_X - 0.5, y + 4.2)
        box(METAL1, 0.0, y - 4.4, right, y - 3.8)

    # draw spines, buses, labels and the oxide
    top_y = rows * PITCH_Y
    box(THICK_OXIDE, -2.0, -1.0, right + 1.0, top_y + 1.0)
    box(METAL1, -1.0, 0.0, -0.5, top_y)
    box(METAL1, right - 0.5, 0.0, right, top_y)
    label(METAL1_TEXT, "vbias", -0.75, 1.0)
    label(METAL1_TEXT, "vssa", right - 0.25, 1.0)
    for index, group in enumerate(groups):
        bus_y = bus_base + BUS_PITCH * index
        box(METAL3, -1.0, bus_y - 0.3, cols * PITCH_X, bus_y + 0.3)
        label(METAL3_PIN, group, -0.5, bus_y)

    layout.write(str(path))
    return path


def write_table(path, plan, change=None):
    lines = ["row,col,group,x_um,y_um,source_rise_mv"]
    for row, line in enumerate(plan):
        for col, group in enumerate(line):
            x, y = gate_centre(row, col)
            if change:
                x, y = change(row, col, x, y)
            lines.append(f"{row},{col},{group},{x:.3f},{y:.3f},0.500")
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def run(gds, table, *options):
    return run_script("layout/readback.py", Path(gds).parent, "--gds", gds, "--table", table, *options)


@pytest.fixture
def array(tmp_path):
    return draw_array(tmp_path / "unit_array.gds", PLAN), write_table(tmp_path / "placement.csv", PLAN)


def test_unchanged_table_gives_zero(array):
    gds, table = array
    result = run(gds, table, "--any-groups")
    assert result.returncode == 0
    assert result.figures == {"table_differences": 0}
    assert "10 transistors, 2 grounded dummies, 8 units" in result.stdout


def test_transistors_carry_gate_centre_and_drain(array):
    gds, _ = array
    layout, top = readback.open_layout(gds)
    transistors = readback.extract_transistors(layout, top)
    units = {(round(item.x_um, 3), round(item.y_um, 3)): item for item in transistors if not item.dummy}
    print(sorted(units))
    for row, line in enumerate(PLAN):
        for col, group in enumerate(line):
            item = units[gate_centre(row, col)]
            assert item.drain_net() == group
            assert item.gate == "vbias"
            assert (item.width_um, item.length_um) == pytest.approx((5.0, 2.0))


def test_exchanged_drains_give_two(tmp_path):
    drawn = [line[:] for line in PLAN]
    drawn[0][1], drawn[1][3] = drawn[1][3], drawn[0][1]
    gds = draw_array(tmp_path / "unit_array.gds", drawn)
    table = write_table(tmp_path / "placement.csv", PLAN)
    result = run(gds, table, "--any-groups")
    assert result.returncode == 0
    assert result.figures["table_differences"] == 2
    assert "unit (0, 1) t1" in result.stdout and "unit (1, 3) t0" in result.stdout


def test_moved_unit_is_counted(tmp_path):
    gds = draw_array(tmp_path / "unit_array.gds", PLAN)
    table = write_table(tmp_path / "placement.csv", PLAN,
                        lambda row, col, x, y: (x + 1.0, y) if (row, col) == (1, 2) else (x, y))
    result = run(gds, table, "--any-groups")
    assert result.returncode == 0
    assert result.figures["table_differences"] == 2
    assert "no transistor there" in result.stdout and "is in no table row" in result.stdout


def test_unit_on_a_dummy_is_counted(tmp_path):
    gds = draw_array(tmp_path / "unit_array.gds", PLAN)
    table = write_table(tmp_path / "placement.csv", PLAN,
                        lambda row, col, x, y: gate_centre(row, 4) if (row, col) == (0, 3) else (x, y))
    result = run(gds, table, "--any-groups")
    assert result.figures["table_differences"] == 2
    assert "only a grounded dummy is there" in result.stdout


def test_missing_contact_layer_fails(tmp_path):
    gds = draw_array(tmp_path / "unit_array.gds", PLAN, skip=[CONT])
    table = write_table(tmp_path / "placement.csv", PLAN)
    result = run(gds, table, "--any-groups")
    assert result.returncode != 0
    assert "table_differences" not in result.figures
    assert "Cont" in result.stdout


def test_missing_via_layer_fails(tmp_path):
    gds = draw_array(tmp_path / "unit_array.gds", PLAN, skip=[VIA2])
    table = write_table(tmp_path / "placement.csv", PLAN)
    with pytest.raises(readback.InputError, match="Via2"):
        readback.readback(gds, table)


def test_truncated_table_fails(array, tmp_path):
    gds, table = array
    text = Path(table).read_text()

    # cut inside the last line, then after the last whole line
    inside = tmp_path / "inside.csv"
    inside.write_text(text[: len(text) - 8])
    between = tmp_path / "between.csv"
    between.write_text("".join(text.splitlines(keepends=True)[:-1]))
    for path in (inside, between):
        result = run(gds, path, "--any-groups")
        assert result.returncode != 0
        assert "table_differences" not in result.figures


def test_missing_gds_fails(array, tmp_path):
    _, table = array
    result = run(tmp_path / "absent.gds", table, "--any-groups")
    assert result.returncode != 0


def test_garbled_gds_fails(array, tmp_path):
    _, table = array
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    result = run(garbled, table, "--any-groups")
    assert result.returncode != 0


def test_group_sizes_follow_the_placement_plan(array, tmp_path):
    gds, _ = array
    plan = [["t0"] * 16 for _ in range(16)]
    table = write_table(tmp_path / "placement.csv", plan)
    with pytest.raises(readback.InputError, match="group sizes"):
        readback.readback(gds, table, readback.project_group_sizes())


def test_layer_numbers_match_the_kit():
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    kit = {}
    for entry in ElementTree.parse(properties).getroot().iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and name.endswith(".drawing"):
            kit[name.split(".")[0]] = source.split("@")[0].strip()
    for name, number in readback.LAYERS.items():
        print(name, number, kit.get(name))
        assert kit[name] == f"{number}/{readback.DRAWING}"


def write_netlist(path, plan, dummies=2):
    lines = ["* extracted", ".subckt unit_array t0 t1 t2 t3 vbias vssa"]
    number = 0
    for line in plan:
        for group in line:
            lines.append(f"X{number} {group} vbias vssa vssa sg13_hv_nmos w=5u l=2u")
            number += 1
    for _ in range(dummies):
        lines.append(f"X{number} vssa vssa vssa vssa sg13_hv_nmos w=5u l=2u")
        number += 1
    Path(path).write_text("\n".join(lines + [".ends", ""]))
    return path


def test_matching_netlist_is_accepted(array, tmp_path):
    gds, table = array
    netlist = write_netlist(tmp_path / "cells.spice", PLAN)
    result = run(gds, table, "--any-groups", "--netlist", str(netlist))
    assert result.returncode == 0
    assert result.figures == {"table_differences": 0}
    assert "agree with" in result.stdout


def test_netlist_of_another_layout_fails(array, tmp_path):
    gds, table = array
    other = [["t0", "t0", "t2", "t3"], ["t3", "t2", "t1", "t0"]]
    netlist = write_netlist(tmp_path / "cells.spice", other)
    result = run(gds, table, "--any-groups", "--netlist", str(netlist))
    assert result.returncode != 0
    assert "t0 (2 drawn, 3 extracted)" in result.stdout
    assert "table_differences" not in result.figures


def test_missing_netlist_fails(array, tmp_path):
    gds, table = array
    result = run(gds, table, "--any-groups", "--netlist", str(tmp_path / "absent.spice"))
    assert result.returncode != 0
    assert "table_differences" not in result.figures
