# Gradient bench netlist rewriting

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))

import gradient  # noqa: E402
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
    text, counts = gradient.rewrite_netlist(EXTRACTED, SHIFTS)
    print(text)
    assert counts == {"t0": 2, "b0": 1, "dump": 1}
    units = gate_sources(text)
    assert set(units) == {"X17", "XM$3", "X99", "X5"}
    assert units["X99"] == ("vbias", pytest.approx(-0.2e-3))
    assert units["X5"] == ("vbias", pytest.approx(0.1e-3))
    assert units["XM$3"][0] == "VBIAS"
    assert sorted(value for name, (_, value) in units.items() if name in ("X17", "XM$3")) == pytest.approx([-1.0e-3, 0.5e-3])


def test_threshold_raise_lowers_the_gate():
    text, _ = gradient.rewrite_netlist(EXTRACTED, {"t0": [0.0, 0.0], "b0": [1e-3], "dump": [0.0]})
    source = next(line for line in text.splitlines() if line.startswith("vgradient") and "-1.0" in line)
    words = source.split()
    assert words[2] == "vbias" and float(words[4]) == pytest.approx(-1e-3)
    assert next(line for line in text.splitlines() if line.startswith("X99")).split()[2] == words[1]


def test_other_lines_stay_as_they_were():
    text, _ = gradient.rewrite_netlist(EXTRACTED, SHIFTS)
    for line in ("Xdummy1 vssa vssa vssa vssa sg13_hv_nmos w=5u l=2u", "C1 t0 vssa 1.2f", "C2 vbias vssa 3.4f",
                 ".SUBCKT unit_array t0 b0 dump vbias vssa", ".ENDS unit_array",
                 "x1 a b vssa vssa sg13_hv_nmos w=1u l=1u", "c1 a vssa 1f", ".ends other"):
        assert line in text.splitlines()
    assert "X17 t0 gradient_g0 vssa vssa sg13_hv_nmos w=5u l=2u as=2.5p ad=2.5p" in text.splitlines()
    assert text.count("vgradient") == 4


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
        gradient.rewrite_netlist(change(EXTRACTED), SHIFTS)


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
    text, counts = gradient.rewrite_netlist("\n".join(lines), shifts)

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


# sweep deck and log


def test_deck_text(tmp_path):
    deck = gradient.deck_text("y_row_order", "/h.spice", "/n.spice", tmp_path, "/core.spice", "/sweep.inc").splitlines()
    assert deck[0] == "* gradient sweep y_row_order"
    assert deck[1:5] == [".include /h.spice", ".include /n.spice", ".include /core.spice", ".include /sweep.inc"]
    assert "dc vcode 0 255 1" in deck
    assert f"wrdata {tmp_path}/y_row_order.txt i(vsense_p) i(vsense_n)" in deck


def test_log_faults():
    log = "Note: fine\nError: unknown subckt: x1\n  warning: ok\ndoAnalyses: TRAN:  Timestep too small\nERROR here\n"
    assert len(gradient.log_faults(log)) == 3
    assert gradient.log_faults("Note: Simulation executed from .control section\nNo. of Data Rows : 256\n") == []


def test_second_array_definition_is_found(tmp_path):
    (tmp_path / "array.spice").write_text(".subckt unit_array a b\n.ends\n")
    (tmp_path / "core.spice").write_text("* core\n.include array.spice\n")
    assert gradient.definitions(tmp_path / "core.spice", "unit_array") == [tmp_path / "array.spice"]
    (tmp_path / "core.spice").write_text("* core\n.include missing.spice\n")
    with pytest.raises(ValueError, match="missing"):
        gradient.definitions(tmp_path / "core.spice", "unit_array")


def test_missing_environment_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert gradient.main() == 1
    assert "cannot run" in capsys.readouterr().out


def test_missing_pdk_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        gradient.write_spiceinit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ValueError, match="osdi"):
        gradient.write_spiceinit(tmp_path)


# whole bench with the simulator replaced


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """Set up the bench's environment and replace ngspice by a writer of made-up sweeps."""
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.param vdd=3.3\n.param vddd=1.2\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((ROOT / "analog" / "unit_array.spice").read_text())
    folder = tmp_path / "run"
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    for name in ("CORE", "STIMULUS"):
        stand_in = tmp_path / f"{name.lower()}.spice"
        stand_in.write_text(f"* stand-in {name.lower()}\n")
        monkeypatch.setattr(gradient, name, stand_in)

    sweeps = {"bow": {}, "damage": {}}

    def fake_runs(decks, run_folder, init_folder):
        faults = {}
        for deck in decks:
            which = deck.stem.removeprefix("gradient_")
            damage = sweeps["damage"].get(which)
            bow = sweeps["bow"].get(which, 0.0)
            codes = range(200) if damage == "short" else range(256)
            rows = [f"{code} {1e-5 * (code + bow * 4 * code * (255 - code) / 255**2):.12e} 0.0" for code in codes]
            (run_folder / f"{which}.txt").write_text(" v-sweep i(vsense_p) i(vsense_n)\n" + "\n".join(rows) + "\n")
            faults[deck] = [f"{deck.name}: Error: made up"] if damage == "error" else []
        return faults

    monkeypatch.setattr(gradient, "run_sweeps", fake_runs)
    return sweeps


def figures_of(output):
    figures = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            figures[name] = float(number)
    return figures


def test_bench_prints_each_figure(bench, capsys):
    bench["bow"].update(x=0.02, y=-0.01, x_row_order=0.05, y_row_order=0.4)
    assert gradient.main() == 0
    output = capsys.readouterr().out
    print(output)
    assert figures_of(output) == pytest.approx(
        {"inl_x_lsb": 0.02, "inl_y_lsb": 0.01, "inl_x_row_order_lsb": 0.05, "inl_y_row_order_lsb": 0.4}, abs=5e-5)
    assert "with these units per group: t0 16," in output
    assert "b3 8, b2 4, b1 2, b0 1, dump 1." in output


@pytest.mark.parametrize("damage", ["short", "error"])
def test_bench_fails_on_a_bad_run(bench, capsys, damage):
    bench["damage"]["y_row_order"] = damage
    assert gradient.main() == 1
    output = capsys.readouterr().out
    assert "FAILED" in output
    assert figures_of(output) == {}


def test_bench_fails_on_a_short_array(bench, capsys):
    netlist = Path(gradient.os.environ["SIGNOFF_NETLIST"])
    netlist.write_text(netlist.read_text().replace("xu_r00_c00", "* xu_r00_c00"))
    assert gradient.main() == 1
    assert "has 15 units, expected 16" in capsys.readouterr().out
