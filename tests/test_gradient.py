# Gradient bench netlist rewriting, source rises and figures

import csv
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import gradient  # noqa: E402
from dash_steer import decks  # noqa: E402
from dash_steer.linearity import EDGE_S, HOLD_S  # noqa: E402
import placement  # noqa: E402

# Extracted-style array: renamed devices, one with drain and source swapped, a
# continuation line, capacitors, a dummy, and a second subcircuit that must stay as it is.
EXTRACTED = """\
* extracted stand-in
.SUBCKT unit_array t0 b0 dump vbias vssa
X17 t0 vbias vssa vssa sg13_hv_nmos w=5u l=2u
+ as=2.5p ad=2.5p
XM$3 vssa VBIAS T0 vssa SG13_HV_NMOS W=5U L=2U
X99 b0 vbias vssa vssa sg13_hv_nmos w=5u l=2u
X5 dump vbias vssa vssa sg13_hv_nmos w=5u l=2u
Xdummy1 vssa vssa vssa vssa sg13_hv_nmos w=5u l=2u
C1 t0 vssa 1.2f
C2 vbias vssa 3.4f
.ENDS unit_array

.subckt other a b vssa
x1 a b vssa vssa sg13_hv_nmos w=1u l=1u
c1 a vssa 1f
.ends other
"""

SHIFTS = {"t0": [1.0e-3, -0.5e-3], "b0": [0.2e-3], "dump": [-0.1e-3]}


def gate_sources(text):
    """Return {instance: (gate net behind the source, source value)} of the rewritten units."""
    sources = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("vgradient"):
            sources[words[1]] = (words[2], float(words[4]))
    units = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 2 and words[2] in sources:
            units[words[0]] = sources[words[2]]
    return units


def test_sources_sit_on_the_right_gates():
    text, counts = decks.rewrite_netlist(EXTRACTED, SHIFTS)
    print(text)
    assert counts == {"t0": 2, "b0": 1, "dump": 1}
    units = gate_sources(text)
    assert set(units) == {"X17", "XM$3", "X99", "X5"}
    assert units["X99"] == ("vbias", pytest.approx(-0.2e-3))
    assert units["X5"] == ("vbias", pytest.approx(0.1e-3))
    assert units["XM$3"][0] == "VBIAS"
    assert sorted(value for name, (_, value) in units.items() if name in ("X17", "XM$3")) == pytest.approx([-1.0e-3, 0.5e-3])


def test_threshold_raise_lowers_the_gate():
    text, _ = decks.rewrite_netlist(EXTRACTED, {"t0": [0.0, 0.0], "b0": [1e-3], "dump": [0.0]})
    source = next(line for line in text.splitlines() if line.startswith("vgradient") and "-1.0" in line)
    words = source.split()
    assert words[2] == "vbias" and float(words[4]) == pytest.approx(-1e-3)
    assert next(line for line in text.splitlines() if line.startswith("X99")).split()[2] == words[1]


def test_other_lines_stay_as_they_were():
    text, _ = decks.rewrite_netlist(EXTRACTED, SHIFTS)
    for line in ("Xdummy1 vssa vssa vssa vssa sg13_hv_nmos w=5u l=2u", "C1 t0 vssa 1.2f", "C2 vbias vssa 3.4f",
                 ".SUBCKT unit_array t0 b0 dump vbias vssa", ".ENDS unit_array",
                 "x1 a b vssa vssa sg13_hv_nmos w=1u l=1u", "c1 a vssa 1f", ".ends other"):
        assert line in text.splitlines()
    assert "X17 t0 gradient_g0 vssa vssa sg13_hv_nmos w=5u l=2u as=2.5p ad=2.5p" in text.splitlines()
    assert text.count("vgradient") == 4


RISES = {"t0": [0.1e-3, 0.2e-3], "b0": [0.3e-3], "dump": [0.4e-3]}


def rewritten_units(text):
    """Return {instance: tokens} of the rewritten unit lines and {source name: tokens} of the added sources."""
    units = {line.split()[0]: line.split() for line in text.splitlines()
             if line.lower().startswith("x") and "sg13_hv_nmos" in line.lower()}
    sources = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith(("vrise", "vammeter"))}
    return units, sources


def test_source_rises_sit_between_source_and_vssa():
    text, counts = decks.rewrite_netlist(EXTRACTED, rises=RISES)
    print(text)
    assert counts == {"t0": 2, "b0": 1, "dump": 1}
    units, sources = rewritten_units(text)
    rise = {words[1]: (words[2], float(words[4])) for words in sources.values()}

    # the swapped unit has its source on the drain side
    assert units["X99"][1:5] == ["b0", "vbias", units["X99"][3], "vssa"]
    assert rise[units["X99"][3]] == ("vssa", pytest.approx(0.3e-3))
    assert units["XM$3"][3] == "T0" and units["XM$3"][4] == "vssa"
    assert rise[units["XM$3"][1]][0] == "vssa"
    assert units["X5"][4] == "vssa" and rise[units["X5"][3]][1] == pytest.approx(0.4e-3)
    assert sorted(value for node, (_, value) in rise.items()
                  if node in (units["X17"][3], units["XM$3"][1])) == pytest.approx([0.1e-3, 0.2e-3])
    assert "Xdummy1 vssa vssa vssa vssa sg13_hv_nmos w=5u l=2u" in text.splitlines()
    assert text.count("vgradient") == 0 and text.count("vammeter") == 0


def test_ammeters_take_each_group_net():
    text, _ = decks.rewrite_netlist(EXTRACTED, SHIFTS, ammeters=True)
    units, sources = rewritten_units(text)
    assert sorted(sources) == ["vammeter_b0", "vammeter_dump", "vammeter_t0"]
    assert sources["vammeter_t0"][1:] == ["t0", "ammeter_t0", "0"]
    assert units["X17"][1] == "ammeter_t0" and units["XM$3"][3] == "ammeter_t0"
    assert units["X99"][1] == "ammeter_b0" and units["X5"][1] == "ammeter_dump"

    # the capacitors stay on the group net, and the ammeters close the subcircuit
    lines = text.splitlines()
    assert "C1 t0 vssa 1.2f" in lines
    assert lines.index(".ENDS unit_array") - lines.index("vammeter_dump dump ammeter_dump 0") == 1
    assert gate_sources(text)["X99"] == ("vbias", pytest.approx(-0.2e-3))


def test_gradient_and_rise_together():
    text, _ = decks.rewrite_netlist(EXTRACTED, SHIFTS, rises=RISES, ammeters=True)
    units, _ = rewritten_units(text)
    assert units["X99"][1:5] == ["ammeter_b0", units["X99"][2], units["X99"][3], "vssa"]
    assert units["X99"][2].startswith("gradient_g") and units["X99"][3].startswith("rise_s")


@pytest.mark.parametrize("arguments, message", [
    ({}, "neither gate shifts nor source rises"),
    ({"shifts": SHIFTS, "rises": {**RISES, "t0": [0.1e-3]}}, "disagree"),
    ({"rises": RISES, "text": EXTRACTED.replace("X99 b0 vbias vssa", "X99 b0 vbias nsrc")}, "unit source on nsrc"),
    ({"rises": RISES, "text": EXTRACTED.replace("C2 vbias", "C2 rise_s2")}, "rise_s2 is already used"),
    ({"rises": RISES, "ammeters": True, "text": EXTRACTED.replace("C1 t0 vssa", "C1 ammeter_b0 vssa")},
     "ammeter_b0 is already used"),
])
def test_bad_rewrites_fail(arguments, message):
    text = arguments.pop("text", EXTRACTED)
    with pytest.raises(ValueError, match=re.escape(message)):
        decks.rewrite_netlist(text, **arguments)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X99 b0 vbias vssa vssa sg13_hv_nmos w=5u l=2u\n", ""), "b0 has 0 units, expected 1"),
    (lambda text: text.replace("X5 dump", "X6 t0 vbias vssa vssa sg13_hv_nmos w=5u l=2u\nX5 dump"), "t0 has 3 units, expected 2"),
    (lambda text: text.replace("X99 b0", "X99 b7"), "unknown drain net b7"),
    (lambda text: text.replace("X5 dump vbias vssa", "X5 dump vbias b0"), "two group nets"),
    (lambda text: text.replace("X99 b0 vbias vssa vssa sg13_hv_nmos w=5u l=2u", "X99 b0 vbias vssa vssa sg13_hv_nmos w=5u l=2u m=2"), "one instance per unit"),
    (lambda text: text.replace("X99 b0 vbias vssa vssa", "X99 b0 vbias vssa"), "3 nodes"),
    (lambda text: text.replace("unit_array", "unit_arrays"), "no .subckt unit_array"),
    (lambda text: text.replace(".subckt other", ".subckt unit_array"), "defined 2 times"),
    (lambda text: text.replace(".ENDS unit_array\n", "").replace(".subckt other a b vssa\n", "").replace(".ends other\n", ""), "no .ends"),
])
def test_bad_arrays_fail(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        decks.rewrite_netlist(change(EXTRACTED), SHIFTS)


# whole array from the table


@pytest.mark.parametrize("path, axis", [
    (placement.TABLE, "x"), (placement.TABLE, "y"),
    (placement.ROW_ORDER_TABLE, "x"), (placement.ROW_ORDER_TABLE, "y"),
])
def test_full_array_gets_its_table_shifts(path, axis):
    cells = placement.read_table(path)
    shifts = gradient.unit_shifts(cells, axis)

    # rename the devices and add a capacitor after every unit
    lines = []
    for number, line in enumerate((ROOT / "analog" / "unit_array.spice").read_text().splitlines()):
        if line.startswith(("xu_", "xd_")):
            words = line.split()
            lines.append(" ".join([f"X{number}"] + words[1:]))
            lines.append(f"C{number} {words[1]} vssa 0.3f")
        else:
            lines.append(line)
    text, counts = decks.rewrite_netlist("\n".join(lines), shifts)

    assert counts == placement.GROUP_SIZES
    received = {group: [] for group in shifts}
    drains = {line.split()[0]: line.split()[1] for line in text.splitlines() if line.startswith("X")}
    for name, (gate, value) in gate_sources(text).items():
        assert gate == "vbias"
        received[drains[name]].append(-value)
    for group in shifts:
        assert sorted(received[group]) == pytest.approx(sorted(shifts[group]), abs=1e-12)


def test_shift_values():
    cells = [(0, 0, "t0"), (15, 15, "t0"), (7, 3, "b0")]
    assert gradient.unit_shifts(cells, "x")["t0"] == pytest.approx([-1e-3, 1e-3])
    assert gradient.unit_shifts(cells, "y")["b0"] == pytest.approx([2e-3 * (7 - 7.5) / 15])
    assert gradient.unit_shifts(cells, "x")["b0"] == pytest.approx([2e-3 * (3 - 7.5) / 15])


def test_common_centroid_shifts_cancel_per_segment():
    shifts = gradient.unit_shifts(placement.read_table(placement.TABLE), "y")
    for group in placement.CENTRED:
        assert sum(shifts[group]) == pytest.approx(0, abs=1e-15)


# source rise table


def write_rise_table(path, rise_of=lambda row, col: 0.05 + 0.001 * row, column="source_rise_mv", edit=None):
    """Write a placement table of the common-centroid cells with made-up coordinates and rises."""
    rows = [["row", "col", "group", "x_um", "y_um", column]]
    for row, col, group in placement.read_table(placement.TABLE):
        rows.append([row, col, group, f"{5.0 * col:.3f}", f"{8.0 * row:.3f}", f"{rise_of(row, col):.4f}"])
    if edit:
        edit(rows)
    with open(path, "w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows)
    return path


def test_rises_scale_with_temperature(tmp_path):
    path = write_rise_table(tmp_path / "placement.csv", rise_of=lambda row, col: 0.1 if (row, col) == (0, 0) else 0.05)
    cells = placement.read_table(path)
    rises_mv = gradient.read_source_rises(path)
    assert rises_mv[(0, 0)] == 0.1 and rises_mv[(7, 9)] == 0.05

    # 27 C keeps the table value, 105 C is 30 % higher and -40 C 26 % lower
    for temp_c, factor in ((27, 1.0), (105, 1.3042), (-40, 0.7387)):
        rises = gradient.unit_rises(cells, rises_mv, temp_c)
        assert {group: len(values) for group, values in rises.items()} == placement.GROUP_SIZES
        assert max(max(values) for values in rises.values()) == pytest.approx(0.1e-3 * factor, rel=1e-4)
        assert min(min(values) for values in rises.values()) == pytest.approx(0.05e-3 * factor, rel=1e-4)
    unit_t8 = next(group for row, col, group in cells if (row, col) == (0, 0))
    assert max(gradient.unit_rises(cells, rises_mv, 27)[unit_t8]) == pytest.approx(0.1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda rows: [row.pop() for row in rows], "no source_rise_mv column"),
    (lambda rows: rows[5].__setitem__(5, "0.0x"), ":6: cannot read"),
    (lambda rows: rows[9].__setitem__(5, "nan"), ":10: source rise nan"),
    (lambda rows: rows[9].__setitem__(5, "-0.01"), ":10: source rise -0.01"),
    (lambda rows: rows[9].__setitem__(0, "0") or rows[9].__setitem__(1, "0"), "listed twice"),
])
def test_bad_rise_tables_fail(tmp_path, edit, message):
    path = write_rise_table(tmp_path / "placement.csv", edit=edit)
    with pytest.raises(ValueError, match=re.escape(message)):
        gradient.read_source_rises(path)


def test_unit_without_rise_fails(tmp_path):
    path = write_rise_table(tmp_path / "placement.csv")
    rises_mv = gradient.read_source_rises(path)
    del rises_mv[(3, 4)]
    with pytest.raises(ValueError, match="row 3, col 4"):
        gradient.unit_rises(placement.read_table(path), rises_mv, 27)


# decks


def test_staircase_deck(tmp_path):
    deck = gradient.staircase_deck("y", "/h.spice", "/n.spice", tmp_path, "/core.spice", "/sweep.inc").splitlines()
    assert deck[0] == "* gradient staircase y"
    assert deck[1:5] == [".include /h.spice", ".include /n.spice", ".include /core.spice", ".include /sweep.inc"]
    assert f"tran 1n {256 * HOLD_S:.6g} 0 50n" in deck
    assert f"wrdata {tmp_path}/y.txt i(vsense_p) i(vsense_n) v(code)" in deck
    assert (ROOT / "benches" / "linearity.sp").read_text().count(gradient.STAIRCASE_OPTIONS) == 1


def test_operating_deck(tmp_path):
    deck = gradient.operating_deck("source_drop", "/h.spice", "/n.spice", tmp_path, "/core.spice", "/sweep.inc")
    lines = deck.splitlines()
    assert lines[0] == "* gradient operating point source_drop"
    assert lines.index("alter vcode dc = 255") < lines.index("op")
    assert "let group_t14 = i(v.xcore.xarray.vammeter_t14)" in lines
    assert "let group_dump = i(v.xcore.xarray.vammeter_dump)" in lines
    assert f"wrdata {tmp_path}/source_drop.txt group_t0 group_t1" in deck


def test_second_array_definition_is_found(tmp_path):
    (tmp_path / "array.spice").write_text(".subckt unit_array a b\n.ends\n")
    (tmp_path / "core.spice").write_text("* core\n.include array.spice\n")
    assert decks.definitions(tmp_path / "core.spice", "unit_array") == [tmp_path / "array.spice"]
    (tmp_path / "core.spice").write_text("* core\n.include missing.spice\n")
    with pytest.raises(ValueError, match="missing"):
        decks.definitions(tmp_path / "core.spice", "unit_array")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert gradient.main() == 1
    assert "cannot run" in capsys.readouterr().out


def test_missing_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        decks.write_spiceinit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="osdi"):
        decks.write_spiceinit(tmp_path)


# whole bench with the simulator replaced


GROUP_ORDER = [f"t{k}" for k in range(15)] + ["b0", "b1", "b2", "b3", "dump"]
WEIGHT = {**{f"t{k}": 16 for k in range(15)}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dump": 1}


def write_staircase(path, bow, stop=None):
    """Write a made-up staircase of a bowed ramp, settled on every code."""
    rows = ["0 0 2.56e-3 0"]
    for code in range(256):
        current = 1e-5 * (code + bow * 4 * code * (255 - code) / 255**2)
        start = code * HOLD_S
        for time in (start + EDGE_S, start + HOLD_S / 2, start + HOLD_S):
            if stop is None or time <= stop:
                rows.append(f"{time:.12e} {current:.12e} {2.56e-3 - current:.12e} {code}")
    path.write_text(" time i(vsense_p) i(vsense_n) v(code)\n" + "\n".join(rows) + "\n")


def write_groups(path, high):
    """Write a made-up operating point: every unit at 10 uA, one group high by some amount."""
    currents = {group: 1e-5 * WEIGHT[group] for group in GROUP_ORDER}
    for group, extra in high.items():
        currents[group] += extra
    path.write_text(" vdda " + " ".join(f"group_{group}" for group in GROUP_ORDER) + "\n"
                    + " 3.3 " + " ".join(f"{currents[group]:.12e}" for group in GROUP_ORDER) + "\n")


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """Set up the bench's environment and replace ngspice by a writer of made-up results."""
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.param vdd=3.3\n.param vddd=1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((ROOT / "analog" / "unit_array.spice").read_text())
    folder = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "fast")
    monkeypatch.setenv("SIGNOFF_TEMP", "105")
    monkeypatch.setattr(gradient, "TABLE", write_rise_table(tmp_path / "placement.csv"))
    for name in ("GATE_CORE", "GATE_STIMULUS"):
        stand_in = tmp_path / f"{name.lower()}.spice"
        stand_in.write_text(f"* stand-in {name.lower()}\n")
        monkeypatch.setattr(gradient, name, stand_in)

    results = {"bow": {}, "high": {}, "damage": {}, "decks": []}

    def fake_runs(decks, run_folder, init_folder):
        faults = {}
        for deck in decks:
            which = deck.stem.removeprefix("gradient_")
            results["decks"].append(which)
            damage = results["damage"].get(which)
            if which in ("x", "y"):
                write_staircase(run_folder / f"{which}.txt", results["bow"].get(which, 0.0),
                                stop=150 * HOLD_S if damage == "short" else None)
            elif damage != "short":
                write_groups(run_folder / f"{which}.txt", results["high"].get(which, {}))
            faults[deck] = [f"{deck.name}: Note: Transient op started"] if damage == "fallback" else []
        return faults

    monkeypatch.setattr(gradient, "run_decks", fake_runs)
    return results


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name] = float(number)
    return figures


def test_bench_prints_each_figure(bench, capsys):
    bench["bow"].update(x=0.02, y=-0.01)
    bench["high"].update(x_row_order={"t0": 0.5e-6}, y_row_order={"t0": 4e-6}, source_drop={"t14": -1e-6})
    assert gradient.main() == 0
    output = capsys.readouterr().out
    print(output)

    # t0 high by 0.4 LSB steps up at code 16, t14 low by 0.1 LSB steps down at code 240
    steps = {"x_row_order": 0.05, "y_row_order": 0.4}
    expected = {name: (16 + step) / (1 + step / 255) - 16 for name, step in steps.items()}
    assert figures_of(output) == pytest.approx({
        "inl_x_lsb": 0.02, "inl_y_lsb": 0.01,
        "inl_x_row_order_lsb": expected["x_row_order"], "inl_y_row_order_lsb": expected["y_row_order"],
        "inl_source_drop_lsb": 239 / (1 - 0.1 / 255) - 239,
        "source_rise_mean_mv": 1.3042 * float(np.mean([0.05 + 0.001 * row for row in range(16)])),
    }, abs=5e-5)
    assert "with these units per group: t0 16," in output
    assert "b3 8, b2 4, b1 2, b0 1, dump 1." in output
    assert bench["decks"][:2] == ["x", "y"]
    assert sorted(bench["decks"][2:]) == ["source_drop", "x_row_order", "y_row_order"]


def test_bench_netlists(bench, capsys):
    assert gradient.main() == 0
    folder = Path(gradient.os.environ["SIGNOFF_DIR"])
    source_drop = (folder / "netlist_source_drop.spice").read_text()
    assert source_drop.count("vrise") == 256 and "vgradient" not in source_drop
    assert source_drop.count("vammeter_") == 20
    row_order = (folder / "netlist_y_row_order.spice").read_text()
    assert row_order.count("vgradient") == 256 and "vrise" not in row_order and row_order.count("vammeter_") == 20
    staircase = (folder / "netlist_x.spice").read_text()
    assert staircase.count("vgradient") == 256 and "vammeter" not in staircase

    # a unit in row 15 rises by (0.05 + 0.015) mV at 27 C, scaled to 105 C
    unit = next(line for line in source_drop.splitlines() if line.startswith("xu_r15_c00"))
    node = unit.split()[3]
    rise = next(line for line in source_drop.splitlines() if line.startswith("vrise") and line.split()[1] == node)
    assert float(rise.split()[4]) == pytest.approx(0.065e-3 * 1.3042, rel=1e-4)


@pytest.mark.parametrize("which", ["x", "y_row_order", "source_drop"])
@pytest.mark.parametrize("damage", ["short", "fallback"])
def test_bench_fails_on_a_bad_run(bench, capsys, which, damage):
    bench["damage"][which] = damage
    assert gradient.main() == 1
    output = capsys.readouterr().out
    assert "FAILED" in output
    assert figures_of(output) == {}


def test_bench_fails_on_a_short_array(bench, capsys):
    netlist = Path(gradient.os.environ["SIGNOFF_NETLIST"])
    netlist.write_text(netlist.read_text().replace("xu_r00_c00", "* xu_r00_c00"))
    assert gradient.main() == 1
    assert "has 15 units, expected 16" in capsys.readouterr().out


def test_bench_fails_without_the_rise_column(bench, capsys, monkeypatch, tmp_path):
    monkeypatch.setattr(gradient, "TABLE", write_rise_table(tmp_path / "old.csv", column="x_rise"))
    assert gradient.main() == 1
    output = capsys.readouterr().out
    assert "no source_rise_mv column" in output
    assert bench["decks"] == [] and figures_of(output) == {}


def test_bench_fails_without_a_temperature(bench, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert gradient.main() == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().out
