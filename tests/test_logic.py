"""Front-end logic benches and the gate-to-SPICE converter."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import logic
from scripts import run_script

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "front_end.sv"
GATES = ROOT / "build" / "front_end.v"
CONVERTER = ROOT / "synth" / "gate_to_spice.py"
CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
MIN_CHECKS = 1000


def kit_cells():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        pytest.fail("PDK_ROOT is not set")
    cells = Path(pdk_root) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    if not cells.is_dir():
        pytest.fail(f"kit cells not found in {cells}")
    return cells


def rtl_copy(folder, original, replacement, title):
    """Copy of the RTL with one deliberate test bug planted in it."""
    text = RTL.read_text()
    assert original in text, f"{original!r} not found in the RTL"
    broken = folder / "front_end_broken.sv"
    broken.write_text(f"// Deliberate test bug: {title}\n" + text.replace(original, replacement, 1))
    return broken


# Logic bench

def test_logic_bench(tmp_path):
    """The whole bench on the RTL and the routed netlist, as sign-off runs it."""
    if not logic.ROUTED.is_file():
        pytest.fail(f"{logic.ROUTED} is missing, run make build first")
    result = run_script("benches/logic.py", tmp_path, timeout=900)
    assert result.returncode == 0
    for view in ("rtl", "gates"):
        assert result.figures[f"failures_{view}"] == 0
        assert result.figures[f"unknown_outputs_{view}"] == 0
    assert result.figures["failures"] == 0
    assert result.figures["unknown_outputs"] == 0
    passed, failed = (int(n) for n in CLOSING.findall((tmp_path / "checks_gates.log").read_text())[-1])
    assert failed == 0 and passed >= MIN_CHECKS


def test_bench_catches_broken_decoder(tmp_path):
    broken = rtl_copy(tmp_path, "code_q[9:6] > k", "code_q[9:6] >= k", "decoder comparison made >=")
    assert logic.run_checks("checks_broken", [broken], tmp_path) > 0


@pytest.mark.parametrize(
    "original, replacement, title",
    [
        ("sub <= code_q[1:0];", "sub <= {code_q[0], code_q[1]};", "sub-LSB lines exchanged"),
        ("bin <= code_q[5:2];", "bin <= code_q[4:1];", "binary lines taken one bit low"),
        ("      bin <= '0;\n      sub <= '0;\n    end\n",
         "      bin <= '0;\n      sub <= code_q[1:0];\n    end\n", "sub-LSB lines live during the count"),
        ("sub <= code_q[1:0];", "sub <= code[1:0];", "sub-LSB lines one edge ahead of the others"),
    ],
    ids=["exchanged", "shifted", "live while counting", "early"],
)
def test_bench_catches_broken_sub_lines(tmp_path, original, replacement, title):
    broken = rtl_copy(tmp_path, original, replacement, title)
    assert logic.run_checks("checks_broken", [broken], tmp_path) > 0


def test_bench_catches_one_stage_release(tmp_path):
    broken = rtl_copy(tmp_path, "assign sleep = ~awake;", "assign sleep = ~awake_meta;",
                      "asleep flag taken from the first release stage")
    assert logic.run_checks("checks_broken", [broken], tmp_path) > 0


def test_reset_test_counts_unreset_lines(tmp_path):
    broken = rtl_copy(tmp_path, "      seg <= '0;\n      bin <= '0;\n      sub <= '0;\n    end else if",
                      "      seg <= '0;\n      sub <= '0;\n    end else if", "binary lines left out of the clear")
    assert logic.run_reset("reset_broken", [broken], tmp_path) == 4


def test_reset_test_counts_unreset_sub_lines(tmp_path):
    broken = rtl_copy(tmp_path, "      bin <= '0;\n      sub <= '0;\n    end else if",
                      "      bin <= '0;\n    end else if", "sub-LSB lines left out of the clear")
    assert logic.run_reset("reset_broken", [broken], tmp_path) == 2


CHECK_OUTPUT = "front_end_tb: case 10 passed\n{passed} passed, {failed} failed\n"
RESET_OUTPUT = "front_end_reset_tb: {samples} samples since the first reset\n{count} unknown outputs\n"


def test_closing_counts_read():
    assert logic.failed_checks("run", 0, CHECK_OUTPUT.format(passed=7000, failed=0)) == 0
    output = CHECK_OUTPUT.format(passed=6990, failed=12) + "FATAL: front_end_tb.sv:311:\n"
    assert logic.failed_checks("run", 1, output) == 12
    assert logic.unknown_outputs("run", 0, RESET_OUTPUT.format(samples=8000, count=0)) == 0
    assert logic.unknown_outputs("run", 0, RESET_OUTPUT.format(samples=8000, count=3)) == 3
    assert logic.unknown_outputs("run", 0, RESET_OUTPUT.format(samples=8000, count=23)) == 23


@pytest.mark.parametrize(
    "code, output",
    [
        (0, ""),
        (0, "front_end_tb: case 1, reset, wake-up and all codes\n"),
        (0, "7000 passed, x failed\n"),
        (1, CHECK_OUTPUT.format(passed=7000, failed=0)),
        (0, CHECK_OUTPUT.format(passed=6990, failed=12)),
        (139, CHECK_OUTPUT.format(passed=6990, failed=12)),
        (0, CHECK_OUTPUT.format(passed=40, failed=0)),
    ],
    ids=["empty", "no closing line", "garbled count", "exit 1 with no failure",
         "exit 0 with failures", "crash", "too few checks"],
)
def test_closing_counts_refused(code, output):
    with pytest.raises(logic.BenchError):
        logic.failed_checks("run", code, output)


@pytest.mark.parametrize(
    "code, output",
    [
        (0, ""),
        (1, RESET_OUTPUT.format(samples=8000, count=0)),
        (0, "front_end_reset_tb: 8000 samples since the first reset\n"),
        (0, RESET_OUTPUT.format(samples=100, count=0)),
        (0, RESET_OUTPUT.format(samples=8000, count=24)),
    ],
    ids=["empty", "fatal exit", "no closing line", "too few samples", "more than every output"],
)
def test_unknown_counts_refused(code, output):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs("run", code, output)


def test_missing_design_refused(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_checks("checks_missing", [tmp_path / "front_end.sv"], tmp_path)


def test_design_that_does_not_compile_refused(tmp_path):
    broken = rtl_copy(tmp_path, "endmodule", "endmodul", "module left unclosed")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.run_checks("checks_broken", [broken], tmp_path)


# Converter

def convert(verilog, spice):
    cells = kit_cells() / "spice" / "sg13g2_stdcell.spice"
    return subprocess.run(
        [sys.executable, str(CONVERTER), str(verilog), str(spice), "--cells", str(cells)],
        capture_output=True, text=True, timeout=120,
    )


def kit_pin_orders():
    orders = {}
    for line in (kit_cells() / "spice" / "sg13g2_stdcell.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


@pytest.fixture
def gates():
    if not GATES.is_file():
        pytest.fail(f"{GATES} is missing, run make build first")
    return GATES.read_text()


def test_converter_output(tmp_path, gates):
    spice = tmp_path / "front_end.spice"
    result = convert(GATES, spice)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    lines = spice.read_text().splitlines()
    assert lines[0].startswith("*") and "generated by synth/gate_to_spice.py" in lines[0]
    ports = (
        "front_end vddd vssd clk rst_n pd "
        + " ".join(f"code{i}" for i in range(10)) + " "
        + " ".join(f"t{k}" for k in range(15)) + " "
        + " ".join(f"b{j}" for j in range(4)) + " s0 s1 sleep hold"
    )
    assert lines[1] == ".subckt " + ports
    assert lines[-1].startswith(".ends")

    orders = kit_pin_orders()
    instances = [line.split() for line in lines[2:-1]]
    assert len(instances) == len(re.findall(r"^\s*sg13g2_\w+ ", gates, re.M))
    for words in instances:
        assert words[0].startswith("x")
        order = orders[words[-1]]
        nodes = words[1:-1]
        assert len(nodes) == len(order)
        assert nodes[order.index("VDD")] == "vddd"
        assert nodes[order.index("VSS")] == "vssd"
        assert all(re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", node) for node in nodes)
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)


@pytest.mark.parametrize(
    "name, pattern, replacement, message",
    [
        ("unknown cell", r"sg13g2_inv_1 ", "sg13g2_nokit_inv ", "has no subcircuit"),
        ("open pin", r"\.A\(([^)]*)\)", ".A()", "unconnected"),
        ("missing pin", r"\s*\.RESET_B\([^)]*\),?", "", "pins connected"),
        ("constant", r"\.D\(([^)]*)\)", ".D(1'h1)", "constant"),
        ("no sub-LSB outputs", r"output \[1:0\] sub;", "wire [1:0] sub;", "sub[0] should be an output"),
        ("8-bit code", r"input \[9:0\] code;", "input [7:0] code;", "code[8] should be an input"),
    ],
)
def test_converter_refuses(tmp_path, gates, name, pattern, replacement, message):
    broken, count = re.subn(pattern, replacement, gates, count=1)
    assert count == 1, f"no match for the {name} edit"
    source = tmp_path / "front_end.v"
    source.write_text(broken)
    spice = tmp_path / "front_end.spice"
    result = convert(source, spice)
    print(name, result.stdout, result.stderr)
    assert result.returncode != 0
    assert message in result.stderr
    assert not spice.exists()


def test_converter_names():
    # Import without leaving a bytecode cache in synth/
    sys.path.insert(0, str(CONVERTER.parent))
    keep = sys.dont_write_bytecode
    sys.dont_write_bytecode = True
    try:
        import gate_to_spice
    finally:
        sys.path.pop(0)
        sys.dont_write_bytecode = keep
    assert gate_to_spice.spice_name("count[5]") == "count_5"
    assert gate_to_spice.spice_name("_012_") == "n012"
    assert gate_to_spice.spice_name("dut.state[1]") == "dut_state_1"
    tokens = gate_to_spice.tokenize(r"\a.b[2]  [3]")
    assert tokens[0] == ("id", "a.b[2]")
