# Model bench: unit leads, conductances and group currents

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from dash_steer import decks  # noqa: E402
from dash_steer.linearity import HOLD_S  # noqa: E402
import model as bench  # noqa: E402

# Extracted-style array with drain and source swapped on one unit and a dummy
EXTRACTED = """\
.subckt unit_array t0 b0 dump vbias vssa
X17 t0 vbias vssa vssa sg13_hv_nmos w=5u l=2u
X3 vssa vbias t0 vssa sg13_hv_nmos w=5u l=2u
X99 b0 vbias vssa vssa sg13_hv_nmos w=5u l=2u
X5 dump vbias vssa vssa sg13_hv_nmos w=5u l=2u
X8 vssa vssa vssa vssa sg13_hv_nmos w=5u l=2u
.ends unit_array
"""
SIZES = {"t0": 2, "b0": 1, "dump": 1}


def rewritten():
    zero = {group: [0.0] * count for group, count in SIZES.items()}
    return decks.rewrite_netlist(EXTRACTED, rises=zero)


def test_units_keep_their_groups_and_names():
    text, counts = rewritten()
    units = bench.unit_instances(text, counts)
    assert units == [("t0", "x17"), ("t0", "x3"), ("b0", "x99"), ("dump", "x5")]


def test_operating_lines_name_each_unit():
    text, counts = rewritten()
    lines = bench.operating_lines(bench.unit_instances(text, counts), "op")
    assert "let op_i1 = i(v.xcore.xarray.vrise1)" in lines
    assert "let op_gm1 = @n.xcore.xarray.x3.nsg13_hv_nmos[gm]" in lines
    assert "let op_gmb3 = @n.xcore.xarray.x5.nsg13_hv_nmos[gmb]" in lines


def test_missing_unit_lead_fails():
    text, counts = rewritten()
    broken = text.replace("rise_s1", "vssa", 1)
    with pytest.raises(ValueError, match="unit source leads"):
        bench.unit_instances(broken, counts)


def unit_rows(currents):
    groups = [group for group in bench.GROUPS for _ in range(bench.GROUP_SIZES[group])]
    return [(group, current, 65e-6, 15e-6) for group, current in zip(groups, currents)]


def test_conductance_of_each_group():
    base = np.full(256, 10e-6)
    stepped = base.copy()
    stepped[:16] += 16 * 0.5e-9 * 0.098 / 16
    stepped[-1] += 0.2e-9 * 0.099
    conductances = bench.output_conductances(
        unit_rows(base), unit_rows(stepped),
        {"out_p": 2.280, "out_n": 3.296}, {"out_p": 2.378, "out_n": 3.395})
    assert conductances["t0"] == pytest.approx(8e-9, rel=1e-6)
    assert conductances["dump"] == pytest.approx(0.2e-9, rel=1e-6)
    assert conductances["t1"] == 0.0


def test_outputs_that_do_not_move_fail():
    rows = unit_rows(np.full(256, 10e-6))
    with pytest.raises(ValueError, match="load step"):
        bench.output_conductances(rows, rows, {"out_p": 2.28, "out_n": 3.296}, {"out_p": 2.28, "out_n": 3.396})


def test_group_currents_from_code_pairs():
    groups = {f"t{k}": 160e-6 + k * 1e-7 for k in range(15)}
    groups.update({"b0": 10e-6, "b1": 20.5e-6, "b2": 39e-6, "b3": 80e-6})
    codes = np.array([sum(groups[group] for group in bench.model.GROUPS if group != "dump"
                          and bench.model.STEERING[code, bench.GROUPS.index(group)]) for code in range(256)])
    found = bench.sweep_group_currents(codes)
    assert set(found) == set(groups)
    for group, value in groups.items():
        assert found[group] == pytest.approx(value, rel=1e-9)


def test_truncated_operating_point_fails(tmp_path):
    text, counts = rewritten()
    units = bench.unit_instances(text, counts)
    names = bench.operating_names(units, "op")
    path = tmp_path / "op.txt"
    path.write_text(" ".join(names[:-1]) + "\n" + " ".join("1e-5" for _ in names[:-1]) + "\n")
    with pytest.raises(ValueError, match="no column op_trim_t14"):
        bench.read_operating_point(path, units, "op")


def test_operating_lines_take_every_trim_less_its_bleed():
    text, counts = rewritten()
    lines = bench.operating_lines(bench.unit_instances(text, counts), "op")
    trims = [line for line in lines if line.startswith("let op_trim_")]
    assert len(trims) == 17
    assert trims[0].startswith("let op_trim_b2 = @n.xcore.xtrimb2.xi0.nsg13_hv_nmos[ids] + ")
    assert trims[0].endswith(" - abs(@n.xcore.xtrimb2.xbleed.nsg13_hv_pmos[ids])")
    assert "xi5" in trims[-1] and "xi6" not in trims[-1]


def test_model_deck_sweeps_only_when_asked(tmp_path):
    text, counts = rewritten()
    units = bench.unit_instances(text, counts)
    seeded = bench.model_deck(tmp_path / "h", tmp_path / "n", units, 3.3, True)
    plain = bench.model_deck(tmp_path / "h", tmp_path / "n", units, 3.3, False)
    assert f"tran 1n {256 * HOLD_S:.6g}" in seeded and "tran" not in plain
    assert seeded.count("\nop\n") == 2
    assert "alter vload dc = 3.400000" in plain


def test_staircase_only_at_the_agreement_corner():
    assert bench.runs_staircase(True, "typical")
    assert not bench.runs_staircase(True, "slow")
    assert not bench.runs_staircase(True, "fast")
    assert not bench.runs_staircase(False, "typical")


# Spread of one draw against the population


def spread_units(spread, mean=10e-6):
    """Return 256 unit currents whose sample spread is exactly spread."""
    draws = np.random.default_rng(7).standard_normal(256)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return mean * (1 + spread * draws)


def test_spread_of_a_known_draw():
    spread, error = bench.spread_error_pct(spread_units(0.0146 * 1.1), 0.0146)
    assert spread == pytest.approx(1.606, abs=1e-9)
    assert error == pytest.approx(10.0, abs=1e-9)


def test_spread_error_counts_both_ways():
    assert bench.spread_error_pct(spread_units(0.0146 * 0.9), 0.0146)[1] == pytest.approx(10.0, abs=1e-9)
    assert bench.spread_error_pct(spread_units(0.0292), 0.0146)[1] == pytest.approx(100.0, abs=1e-9)
    assert bench.spread_error_pct(spread_units(0.0073), 0.0146)[1] == pytest.approx(50.0, abs=1e-9)


@pytest.mark.parametrize(
    "currents, sigma",
    [
        (np.array([10e-6]), 0.0146),
        (np.append(np.full(255, 10e-6), np.nan), 0.0146),
        (np.append(np.full(255, 10e-6), -10e-6), 0.0146),
        (np.full(256, 10e-6), 0.0),
        (np.full(256, 10e-6), float("nan")),
    ],
    ids=["one unit", "non-finite unit", "negative unit", "zero sigma", "non-finite sigma"],
)
def test_unreadable_spread_fails(currents, sigma):
    with pytest.raises(ValueError):
        bench.spread_error_pct(currents, sigma)


# Output resistance


def test_lowest_resistance_in_both_orders():
    conductances = {"t0": 10e-9, "t1": 14e-9, "b0": 1e-9}
    assert bench.lowest_resistance(conductances, ["t0", "t1"]) == ("t1", pytest.approx(1e-6 / 14e-9))
    assert bench.lowest_resistance(conductances, ["t1", "t0"]) == ("t1", pytest.approx(71.43, abs=0.01))


def test_resistance_of_a_non_positive_conductance_fails():
    with pytest.raises(ValueError, match="t0"):
        bench.lowest_resistance({"t0": 0.0, "t1": 14e-9}, ["t0", "t1"])
    with pytest.raises(ValueError, match="t1"):
        bench.lowest_resistance({"t0": 10e-9, "t1": -1e-9}, ["t0", "t1"])
