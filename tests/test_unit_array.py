# Unit array layout script and vssa mesh

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import placement  # noqa: E402
import unit_array  # noqa: E402
import vssa_mesh  # noqa: E402

SHEET = {"Metal1": 0.110, "Metal2": 0.088}


# vssa mesh


def test_strip_fed_from_one_end():
    # 1 mA through 99 squares of Metal1 between the centres of the end cells
    rise = vssa_mesh.solve({"Metal1": [(0, 0, 100, 1)]}, SHEET, [],
                           [("Metal1", (99, 0, 100, 1), 1e-3)], [("Metal1", (0, 0, 1, 1))])
    assert rise == pytest.approx([1e-3 * 0.110 * 99], rel=1e-6)


def test_wider_strip_drops_less():
    rise = vssa_mesh.solve({"Metal1": [(0, 0, 100, 2)]}, SHEET, [],
                           [("Metal1", (99, 0, 100, 2), 1e-3)], [("Metal1", (0, 0, 1, 2))])
    assert rise == pytest.approx([1e-3 * 0.110 * 99 / 2], rel=1e-6)


def test_layers_in_parallel_through_cuts():
    metal = {"Metal1": [(0, 0, 50, 1)], "Metal2": [(0, 0, 50, 1)]}
    vias = [("Metal1", "Metal2", (0, 0, 1, 1), 0), ("Metal1", "Metal2", (49, 0, 50, 1), 0)]
    rise = vssa_mesh.solve(metal, SHEET, vias, [("Metal2", (49, 0, 50, 1), 1e-3)], [("Metal1", (0, 0, 1, 1))])
    assert rise == pytest.approx([1e-3 * 49 / (1 / 0.110 + 1 / 0.088)], rel=1e-3)


def test_cut_resistance_adds_in_series():
    # a 9 ohm cut, split over several cells, between a grounded Metal1 pad and a Metal2 strip
    metal = {"Metal1": [(0, 0, 1, 1)], "Metal2": [(0, 0, 20, 1)]}
    vias = [("Metal1", "Metal2", (0.2, 0.2, 0.8, 0.8), 9.0)]
    rise = vssa_mesh.solve(metal, SHEET, vias, [("Metal2", (19, 0, 20, 1), 1e-3)], [("Metal1", (0, 0, 1, 1))],
                           max_step=0.3)
    assert rise[0] == pytest.approx(1e-3 * 9.0 + 1e-3 * 0.088 * 19, rel=0.02)


def test_loads_along_a_strip():
    # equal loads on every 1 um of a strip grounded at its left end
    loads = [("Metal2", (k, 0, k + 1, 1), 10e-6) for k in range(1, 40)]
    rise = vssa_mesh.solve({"Metal2": [(0, 0, 40, 1)]}, SHEET, [], loads, [("Metal2", (0, 0, 1, 1))])
    positions = np.arange(1, 40, dtype=float)
    expected = [10e-6 * 0.088 * np.minimum(x, positions).sum() for x in positions]
    assert rise == pytest.approx(expected, rel=1e-6)
    assert np.all(np.diff(rise) > 0)


def test_mesh_refuses_open_and_missing_inputs():
    with pytest.raises(ValueError, match="no path to ground"):
        vssa_mesh.solve({"Metal1": [(0, 0, 10, 1), (20, 0, 30, 1)]}, SHEET, [],
                        [("Metal1", (29, 0, 30, 1), 1e-3)], [("Metal1", (0, 0, 1, 1))])
    with pytest.raises(ValueError, match="off the Metal1"):
        vssa_mesh.solve({"Metal1": [(0, 0, 10, 1)]}, SHEET, [],
                        [("Metal1", (0, 5, 1, 6), 1e-3)], [("Metal1", (0, 0, 1, 1))])
    with pytest.raises(ValueError, match="no metal"):
        vssa_mesh.solve({"Metal1": [(0, 0, 10, 1)]}, SHEET, [],
                        [("Metal1", (9, 0, 10, 1), 1e-3)], [("Metal1", (0, 5, 1, 6))])


# chain plan


@pytest.fixture(scope="module")
def cells():
    return placement.common_centroid_cells()


@pytest.fixture(scope="module")
def chains(cells):
    return unit_array.plan_chains(cells)


def test_plan_holds(cells, chains):
    assert unit_array.check_plan(chains, cells) == []
    assert len(chains) == 18 * 9
    assert all(chain.nets[1] == "vssa" for chain in chains)


def test_plan_refuses_a_missing_chain(cells, chains):
    faults = unit_array.check_plan(chains[:-20] + chains[-19:], cells)
    assert any("differ from the placement" in fault for fault in faults)
    assert any("off the 3.20 um poly pitch" in fault for fault in faults)


def test_plan_refuses_a_gate_off_pitch(cells, chains):
    chain = chains[40]
    moved = chain._replace(devices=(chain.devices[0]._replace(x=chain.devices[0].x + 0.1), chain.devices[1]))
    faults = unit_array.check_plan(chains[:40] + [moved] + chains[41:], cells)
    assert any(f"row {chain.row} has its gates off" in fault for fault in faults)
    assert any("not at the poly pitch" in fault for fault in faults)


def test_plan_refuses_a_drain_shared_across_groups(cells, chains):
    index, chain = next((i, c) for i, c in enumerate(chains)
                        if c.nets[0] != c.nets[2] and "vssa" not in (c.nets[0], c.nets[2]))
    left, right = chain.devices
    shared = chain._replace(nets=("vssa", left.drain, "vssa"),
                            devices=(left._replace(drain_left=False), right._replace(drain_left=True)))
    faults = unit_array.check_plan(chains[:index] + [shared] + chains[index + 1:], cells)
    assert f"row {chain.row} shares a drain diffusion between {', '.join(sorted((left.drain, right.drain)))}" in faults


def test_plan_refuses_a_source_off_vssa(cells, chains):
    index, chain = next((i, c) for i, c in enumerate(chains) if c.devices[0].name.startswith("xu_"))
    lifted = chain._replace(nets=(chain.nets[0], "vbias", chain.nets[2]))
    faults = unit_array.check_plan(chains[:index] + [lifted] + chains[index + 1:], cells)
    assert f"{chain.devices[0].name} has its source on vbias, not vssa" in faults
    assert f"{chain.devices[1].name} has its source on vbias, not vssa" in faults


def test_plan_refuses_a_floating_dummy(cells, chains):
    chain = chains[0]
    floating = chain._replace(devices=(chain.devices[0]._replace(gate="vbias"), chain.devices[1]))
    faults = unit_array.check_plan([floating] + chains[1:], cells)
    assert f"dummy {chain.devices[0].name} is not grounded" in faults


# drain routes and the whole script


def test_equal_routes_pass_and_an_odd_one_is_named():
    routes = {f"xu_{k}": unit_array.drain_route(3.0 * k, 1.0 + 0.5 * k) for k in range(4)}
    assert unit_array.check_drain_routes(routes) == []
    metal, cuts = unit_array.route_size(routes["xu_0"])
    assert metal == pytest.approx(9.6) and cuts == 9

    longer = dict(routes, xu_2=routes["xu_2"] + [("Metal3", (0, 0, 1.5, 0.3))])
    faults = unit_array.check_drain_routes(longer)
    assert len(faults) == 1 and faults[0].startswith("xu_2 has 11.100 um of drain metal and 9 vias")
    extra = dict(routes, xu_0=routes["xu_0"] + [("Via1", (0, 0, 0.19, 0.19))])
    faults = unit_array.check_drain_routes(extra)
    assert len(faults) == 1 and faults[0].startswith("xu_0 has 9.600 um of drain metal and 10 vias")
    assert unit_array.check_drain_routes({}) == ["no drain routes"]


def test_mirror_check_names_a_lopsided_net():
    drawing = unit_array.Drawing()
    drawing.add("Metal3", "t0", -5, 1, 5, 1.3)
    drawing.add("Metal3", "t0", -5, -1.3, 5, -1)
    drawing.add("Metal3", "t1", -5, 2, 4, 2.3)
    drawing.add("Metal3", "t1", -5, -2.3, 4, -2)
    assert unit_array.check_mirrors(drawing, ["t0", "t1"]) == ["t1 Metal3 is not mirrored about the y axis"]


# vssa pins and the source rise


@pytest.fixture(scope="module")
def drawing(cells, chains):
    return unit_array.draw(cells, chains)[0]


def copy_of(drawing, labels=None, grounds=None):
    copy = unit_array.Drawing()
    copy.boxes = drawing.boxes
    copy.labels = list(drawing.labels if labels is None else labels)
    copy.grounds = list(drawing.grounds if grounds is None else grounds)
    return copy


def test_pins_on_top_and_bottom_are_the_only_grounds(drawing, cells):
    pins = [(layer, box) for layer, net, box in drawing.labels if net == "vssa"]
    assert [layer for layer, _ in pins] == ["Metal2", "Metal2"]
    assert sorted((box[1] + box[3]) / 2 for _, box in pins) == pytest.approx([-66.5, 66.5])
    assert all(box[3] - box[1] == pytest.approx(3.0) for _, box in pins)
    assert sorted(drawing.grounds) == sorted(pins)
    assert unit_array.check_vssa_pins(drawing, len(cells) * unit_array.UNIT_AMPS) == []


def test_pin_check_names_a_lone_narrow_pin_and_a_held_ring(drawing):
    top = max(unit_array.pin_boxes(), key=lambda box: box[1])
    others = [label for label in drawing.labels if label[1] != "vssa"]
    narrow = (-0.5, top[1], 0.5, top[1] + 1.0)
    lone = copy_of(drawing, others + [("Metal2", "vssa", narrow)], [("Metal2", narrow)])
    faults = unit_array.check_vssa_pins(lone, 2.56e-3)
    assert len(faults) == 2
    assert faults[0].startswith("vssa pin Metal2 (-0.5, 65.0, 0.5, 66.0) is 1.00 um wide")
    assert faults[1] == "vssa pins span only the no side, not two opposite sides"

    ring = copy_of(drawing, grounds=drawing.grounds + [("Metal1", box) for box in unit_array.ring_boxes(1.0)])
    assert unit_array.check_vssa_pins(ring, 2.56e-3) == ["the mesh holds metal other than the vssa pins at 0 V"]
    assert unit_array.check_vssa_pins(drawing, 3.1e-3)[0].endswith("carrying 2 x 3.10 mA at 2 mA/um")


def test_one_tap_at_the_top_raises_the_rise(drawing, chains):
    # hold only 1 um of the top pin, so the ring and the bottom pin float on the mesh
    top = max(unit_array.pin_boxes(), key=lambda box: box[1])
    tap = copy_of(drawing, grounds=[("Metal2", (-0.5, top[1], 0.5, top[1] + 1.0))])
    single = 1e3 * np.array(list(unit_array.source_rises(tap, chains).values()))
    both = 1e3 * np.array(list(unit_array.source_rises(drawing, chains).values()))
    print(f"mean source rise {both.mean():.4f} mV from both pins, {single.mean():.4f} mV from one tap")
    assert single.mean() == pytest.approx(0.679, abs=0.01)
    assert both.mean() == pytest.approx(0.1275, abs=0.005)
    assert np.all(both > 0) and both.max() < single.min()


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("array")
    code = unit_array.main(["--gds", str(folder / "unit_array.gds"), "--table", str(folder / "placement.csv")])
    return code, folder


def test_script_writes_layout_and_table(built, cells):
    code, folder = built
    assert code == 0
    assert (folder / "unit_array.gds").stat().st_size > 0
    lines = (folder / "placement.csv").read_text().splitlines()
    assert lines[0] == "row,col,group,x_um,y_um,source_rise_mv"
    assert placement.read_table(folder / "placement.csv") == sorted(cells)
    rows = [line.split(",") for line in lines[1:]]
    xs = {int(row[1]): float(row[3]) for row in rows}
    assert np.diff([xs[col] for col in range(16)]) == pytest.approx([3.2] * 15)
    rises = np.array([float(row[5]) for row in rows])
    assert np.all(rises > 0) and rises.mean() <= unit_array.RISE_BUDGET_MV


def test_script_refuses_an_unequal_drain(monkeypatch, tmp_path, capsys):
    original = unit_array.drain_route
    calls = []

    def lopsided(x_cut, track_y):
        calls.append(x_cut)
        route = original(x_cut, track_y)
        return route + [("Via1", route[2][1])] if len(calls) == 7 else route

    monkeypatch.setattr(unit_array, "drain_route", lopsided)
    code = unit_array.main(["--gds", str(tmp_path / "unit_array.gds"), "--table", str(tmp_path / "placement.csv")])
    assert code == 1
    assert "FAULT xu_r00_c06 has 9.600 um of drain metal and 10 vias" in capsys.readouterr().out
    assert not (tmp_path / "unit_array.gds").exists() and not (tmp_path / "placement.csv").exists()
