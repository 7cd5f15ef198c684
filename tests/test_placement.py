# Placement plan and array netlist

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

import array_netlist  # noqa: E402
import placement  # noqa: E402
from dash_steer.linearity import endpoint_inl_dnl, worst  # noqa: E402

GM_OVER_ID = 7.0


@pytest.fixture(scope="module")
def table():
    return placement.read_table(placement.TABLE)


@pytest.fixture(scope="module")
def row_order():
    return placement.read_table(placement.ROW_ORDER_TABLE)


def members(cells, group):
    return [(row, col) for row, col, name in cells if name == group]


def first_order_inl(cells, shift):
    """Return the worst endpoint INL in LSB with each unit's current lowered by gm/Id times its shift."""
    weight = {group: 0.0 for group in placement.GROUP_SIZES}
    for row, col, group in cells:
        weight[group] += 1 - GM_OVER_ID * shift(row, col)
    codes = np.arange(256)
    currents = sum(weight[f"t{k}"] * ((codes >> 4) > k) for k in range(15))
    currents = currents + sum(weight[f"b{i}"] * ((codes >> i) & 1) for i in range(4))
    inl, _ = endpoint_inl_dnl(currents)
    return abs(worst(inl)[1])


def linear_x(row, col):
    return 2e-3 * (col - 7.5) / 15


def linear_y(row, col):
    return 2e-3 * (row - 7.5) / 15


def quadratic_x(row, col):
    return 2e-3 * ((col - 7.5) / 7.5) ** 2


def quadratic_y(row, col):
    return 2e-3 * ((row - 7.5) / 7.5) ** 2


def radial(row, col):
    return quadratic_x(row, col) + quadratic_y(row, col)


# committed tables


def test_tables_are_up_to_date(table, row_order):
    assert table == placement.common_centroid_cells()
    assert row_order == placement.row_order_cells()


def test_tables_pass_the_check(table, row_order):
    assert placement.check_table(table) == []
    assert placement.check_table(row_order, common_centroid=False) == []


@pytest.mark.parametrize("group", list(placement.GROUP_SIZES))
def test_group_counts(table, row_order, group):
    assert len(members(table, group)) == placement.GROUP_SIZES[group]
    assert len(members(row_order, group)) == placement.GROUP_SIZES[group]


def test_every_cell_used_once(table):
    cells = [(row, col) for row, col, _ in table]
    assert len(set(cells)) == len(cells) == 256
    assert all(0 <= row < 16 and 0 <= col < 16 for row, col in cells)


# common-centroid rules


@pytest.mark.parametrize("group", placement.CENTRED)
def test_centroid_on_centre(table, group):
    cells = np.array(members(table, group), dtype=float)
    assert cells.mean(axis=0) == pytest.approx([7.5, 7.5], abs=1e-12)


def test_single_units_sit_opposite(table):
    offsets = placement.centroid_offsets(table)
    assert offsets["b0"] == pytest.approx((-5.5, 3.5))
    assert offsets["dump"] == pytest.approx((5.5, -3.5))


def test_groups_are_mirrored_about_both_centre_lines(table):
    owner = {(row, col): group for row, col, group in table}
    split = {"b1", "b0", "dump"}
    for (row, col), group in owner.items():
        images = {owner[(15 - row, col)], owner[(row, 15 - col)], owner[(15 - row, 15 - col)]}
        if group in split:
            assert images <= split
        else:
            assert images == {group}


@pytest.mark.parametrize("group", placement.SEGMENTS)
def test_segment_takes_every_sub_quadrant(table, group):
    quarter = [(row, col) for row, col in members(table, group) if row >= 8 and col >= 8]
    assert len(quarter) == 4
    assert {((row - 8) // 4, (col - 8) // 4) for row, col in quarter} == {(0, 0), (0, 1), (1, 0), (1, 1)}


def test_binary_group_takes_four_quadrant_positions(table):
    quarter = {(row, col): group for row, col, group in table if row >= 8 and col >= 8}
    binary = sorted(group for group in quarter.values() if not group.startswith("t"))
    assert binary == ["b1", "b2", "b3", "b3"]
    b1 = members(table, "b1")
    assert (15 - b1[0][0], 15 - b1[0][1]) == b1[1]


def test_consecutive_segments_never_touch(table):
    for k in range(14):
        for row, col in members(table, f"t{k}"):
            for other_row, other_col in members(table, f"t{k + 1}"):
                assert max(abs(row - other_row), abs(col - other_col)) >= 2, (k, row, col)


def test_row_order_rows(row_order):
    for row, col, group in row_order:
        if row < 15:
            assert group == f"t{row}"
        else:
            assert group in ("b3", "b2", "b1", "b0", "dump")
    assert {group for row, _, group in row_order if row == 15} == {"b3", "b2", "b1", "b0", "dump"}


# gradients to first order


def test_linear_gradient_cancels(table, row_order):
    assert first_order_inl(table, linear_x) < 0.01
    assert first_order_inl(table, linear_y) < 0.01
    assert first_order_inl(row_order, linear_y) > 0.3
    assert first_order_inl(row_order, linear_x) < 0.05


def test_quadratic_gradient_largely_cancels(table, row_order):
    assert first_order_inl(table, quadratic_x) < 0.02
    assert first_order_inl(table, quadratic_y) < 0.02
    assert first_order_inl(table, radial) < 1e-9
    assert first_order_inl(row_order, quadratic_y) > 0.3


# doctored tables


def test_swapped_cells_fail(table):
    doctored = list(table)
    first = next(i for i, cell in enumerate(doctored) if cell[2] == "t0")
    second = next(i for i, cell in enumerate(doctored) if cell[2] == "t1" and cell[1] != doctored[first][1])
    (row_a, col_a, _), (row_b, col_b, _) = doctored[first], doctored[second]
    doctored[first], doctored[second] = (row_a, col_a, "t1"), (row_b, col_b, "t0")
    faults = placement.check_table(doctored)
    assert any("t0 centroid is off centre" in fault for fault in faults)
    assert any("t1 centroid is off centre" in fault for fault in faults)


def test_moved_cell_fails(table):
    doctored = list(table)
    index = next(i for i, cell in enumerate(doctored) if cell[2] == "t5")
    row, col, group = doctored[index]
    doctored[index] = (15 - row, col, group)
    faults = placement.check_table(doctored)
    assert any("is used by" in fault for fault in faults)
    assert any("t5 centroid is off centre" in fault for fault in faults)


def test_missing_and_unknown_cells_fail(table):
    dropped = next(cell for cell in table if cell[2] == "t2")
    faults = placement.check_table([cell for cell in table if cell != dropped])
    assert "t2 has 15 units, expected 16" in faults
    renamed = [(row, col, "t15" if group == "b0" else group) for row, col, group in table]
    faults = placement.check_table(renamed)
    assert "unknown group t15" in faults
    assert "b0 has 0 units, expected 1" in faults
    outside = [(16, col, group) if (row, col) == (0, 0) else (row, col, group) for row, col, group in table]
    assert any("outside the array" in fault for fault in placement.check_table(outside))


def test_script_refuses_a_doctored_plan(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(placement, "TABLE", tmp_path / "placement.csv")
    monkeypatch.setattr(placement, "ROW_ORDER_TABLE", tmp_path / "placement_row_order.csv")
    monkeypatch.setattr(placement, "QUADRANT", placement.QUADRANT.replace("t3  t10", "t10 t10", 1))
    assert placement.main() == 1
    assert not (tmp_path / "placement.csv").exists()
    assert "FAULT" in capsys.readouterr().out


def test_script_writes_only_the_row_order_table(monkeypatch, tmp_path):
    monkeypatch.setattr(placement, "TABLE", tmp_path / "placement.csv")
    monkeypatch.setattr(placement, "ROW_ORDER_TABLE", tmp_path / "placement_row_order.csv")
    assert placement.main() == 0
    assert placement.read_table(tmp_path / "placement_row_order.csv") == sorted(placement.row_order_cells())
    assert not (tmp_path / "placement.csv").exists()


# table reader


@pytest.mark.parametrize("text, message", [
    ("", "header"),
    ("row,col,name\n0,0,t0\n", "header"),
    ("row,col,group\n0,x,t0\n", "integers"),
    ("row,col,group\n0,0\n", "fields"),
])
def test_reader_refuses_malformed_tables(tmp_path, text, message):
    path = tmp_path / "table.csv"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        placement.read_table(path)


def test_reader_takes_drawn_coordinates(tmp_path, table):
    path = tmp_path / "drawn.csv"
    lines = ["row,col,group,x_um,y_um"] + [f"{row},{col},{group},{col * 7.5},{row * 4.0}" for row, col, group in table]
    path.write_text("\n".join(lines) + "\n")
    assert placement.read_table(path) == table


# generated array netlist


@pytest.fixture(scope="module")
def netlist_lines():
    return (ROOT / "analog" / "unit_array.spice").read_text().splitlines()


def test_netlist_is_up_to_date(table):
    assert (ROOT / "analog" / "unit_array.spice").read_text() == array_netlist.netlist_text(table)


def test_netlist_title_and_ports(netlist_lines):
    assert netlist_lines[0] == "* unit_array: generated by layout/array_netlist.py from layout/placement.csv"
    assert ".subckt unit_array t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 dump vbias vssa" in netlist_lines
    assert netlist_lines[-1] == ".ends unit_array"


def test_netlist_units_follow_the_table(table, netlist_lines):
    units = {line.split()[0]: line.split()[1:] for line in netlist_lines if line.startswith("xu_")}
    assert len(units) == 256
    for row, col, group in table:
        assert units[f"xu_r{row:02d}_c{col:02d}"] == [group, "vbias", "vssa", "vssa", "sg13_hv_nmos", "w=5u", "l=2u", "ng=1"]


def test_netlist_dummy_ring(netlist_lines):
    dummies = [line.split() for line in netlist_lines if line.startswith("xd_")]
    assert len(dummies) == 68
    assert all(words[1:5] == ["vssa"] * 4 and words[5:] == ["sg13_hv_nmos", "w=5u", "l=2u", "ng=1"] for words in dummies)
    names = {words[0] for words in dummies}
    assert {"xd_rm1_cm1", "xd_rm1_c05", "xd_r16_c05", "xd_r05_c16", "xd_r16_c16"} <= names
    assert "xd_r05_c05" not in names


def test_netlist_has_no_multiplier(netlist_lines):
    assert not any(" m=" in line.lower() for line in netlist_lines)


def test_netlist_has_only_subcircuit_instances(netlist_lines):
    elements = [line for line in netlist_lines if line and line[0] not in "*.+"]
    assert elements and all(line.startswith("x") for line in elements)


@pytest.mark.parametrize("damage", ["drop", "duplicate", "garble", "header"])
def test_generator_refuses_a_bad_table(tmp_path, damage):
    lines = placement.TABLE.read_text().splitlines()
    if damage == "drop":
        lines = lines[:-1]
    elif damage == "duplicate":
        lines[-1] = lines[1].split(",")[0] + "," + lines[1].split(",")[1] + "," + lines[-1].split(",")[2]
    elif damage == "garble":
        lines[10] = "7;3;t4"
    else:
        lines[0] = "col,row,group"
    table = tmp_path / "placement.csv"
    table.write_text("\n".join(lines) + "\n")
    netlist = tmp_path / "unit_array.spice"
    assert array_netlist.main(table, netlist) == 1
    assert not netlist.exists()


def test_generator_writes_from_a_good_table(tmp_path):
    netlist = tmp_path / "unit_array.spice"
    assert array_netlist.main(placement.TABLE, netlist) == 0
    assert netlist.read_text() == (ROOT / "analog" / "unit_array.spice").read_text()
