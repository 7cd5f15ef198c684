"""Logic benches of the front end and the calibration engine, and the gate-to-SPICE converter."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import logic
from scripts import run_script

ROOT = Path(__file__).resolve().parents[1]
FRONT_END = logic.BLOCKS["front_end"]
ENGINE = logic.BLOCKS["cal_engine"]
CONVERTER = ROOT / "synth" / "gate_to_spice.py"
DRAWS = ROOT / "tests" / "cases" / "cal_engine_draws.py"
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


def rtl_copy(folder, original, replacement, title, block=FRONT_END):
    """Copy of a block's RTL with one deliberate test bug planted in it."""
    text = block.rtl.read_text()
    assert original in text, f"{original!r} not found in {block.rtl.name}"
    broken = folder / f"{block.name}_broken.sv"
    broken.write_text(f"// Deliberate test bug: {title}\n" + text.replace(original, replacement, 1))
    return broken


# Logic bench

def test_logic_bench(tmp_path):
    """The whole bench on the RTL and the routed netlists, as sign-off runs it."""
    for block in logic.BLOCKS.values():
        if not logic.routed(block).is_file():
            pytest.fail(f"{logic.routed(block)} is missing, run make build first")
    result = run_script("benches/logic.py", tmp_path, timeout=900)
    assert result.returncode == 0
    for block in logic.BLOCKS:
        for view in logic.VIEWS:
            assert result.figures[f"failures_{block}_{view}"] == 0
            assert result.figures[f"unknown_outputs_{block}_{view}"] == 0
            passed, failed = (int(n) for n in CLOSING.findall((tmp_path / f"checks_{block}_{view}.log").read_text())[-1])
            assert failed == 0 and passed >= MIN_CHECKS
    assert result.figures["failures"] == 0
    assert result.figures["unknown_outputs"] == 0


def test_bench_catches_broken_decoder(tmp_path):
    broken = rtl_copy(tmp_path, "code_q[9:6] > k", "code_q[9:6] >= k", "decoder comparison made >=")
    assert logic.run_checks(FRONT_END, "checks_broken", [broken], tmp_path) > 0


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
    assert logic.run_checks(FRONT_END, "checks_broken", [broken], tmp_path) > 0


def test_bench_catches_one_stage_release(tmp_path):
    broken = rtl_copy(tmp_path, "assign sleep = ~awake;", "assign sleep = ~awake_meta;",
                      "asleep flag taken from the first release stage")
    assert logic.run_checks(FRONT_END, "checks_broken", [broken], tmp_path) > 0


def test_reset_test_counts_unreset_lines(tmp_path):
    broken = rtl_copy(tmp_path, "      seg <= '0;\n      bin <= '0;\n      sub <= '0;\n    end else if",
                      "      seg <= '0;\n      sub <= '0;\n    end else if", "binary lines left out of the clear")
    assert logic.run_reset(FRONT_END, "reset_broken", [broken], tmp_path) == 4


def test_reset_test_counts_unreset_sub_lines(tmp_path):
    broken = rtl_copy(tmp_path, "      bin <= '0;\n      sub <= '0;\n    end else if",
                      "      bin <= '0;\n    end else if", "sub-LSB lines left out of the clear")
    assert logic.run_reset(FRONT_END, "reset_broken", [broken], tmp_path) == 2


def test_bench_catches_ignored_cal_busy(tmp_path):
    broken = rtl_copy(tmp_path, "end else if (ready && !cal_busy) begin", "end else if (ready) begin",
                      "lines carry the code while the calibration runs")
    assert logic.run_checks(FRONT_END, "checks_broken", [broken], tmp_path) > 0


def test_bench_catches_ready_gated_by_cal_busy(tmp_path):
    broken = rtl_copy(tmp_path, "assign ready = count[5];", "assign ready = count[5] & ~cal_busy;",
                      "ready dropped while the calibration runs")
    assert logic.run_checks(FRONT_END, "checks_broken", [broken], tmp_path) > 0


# Calibration-engine bench

@pytest.mark.parametrize(
    "original, replacement, title",
    [
        ("assign larger = cmp_sync ^ chop;", "assign larger = cmp_sync;", "decision not inverted back in position 1"),
        ("localparam int Warmup = 32;", "localparam int Warmup = 31;", "warm-up one cycle short"),
        ("cal_switch <= connect_on ? switch_next", "cal_switch <= park_on ? switch_next",
         "calibration switches with the park lines"),
        ("7'd1;", "7'd0;", "mean of the two codes rounded down"),
        ("      else if (cal_busy) begin\n        if (search_write && group == 5'(k)) trims[k] <= search_value;\n"
         "      end else if (trim_we && trim_sel == 5'(k))",
         "      else if (search_write && group == 5'(k) && cal_busy)\n        trims[k] <= search_value;\n"
         "      else if (trim_we && trim_sel == 5'(k))", "port writes taken while calibrating"),
        ("ready & awake & ~cal_busy", "ready & ~cal_busy", "start taken during pd"),
        ("switch_next[CalB2B]       = 1'b1;\n        park_next", "switch_next[CalB2A]       = 1'b1;\n        park_next",
         "b2 on bus A while a segment is measured"),
    ],
    ids=["chop", "warm-up", "switch order", "rounding", "write refusal", "pd start", "bus"],
)
def test_engine_bench_catches_broken_rtl(tmp_path, original, replacement, title):
    broken = rtl_copy(tmp_path, original, replacement, title, ENGINE)
    assert logic.run_checks(ENGINE, "checks_broken", [broken], tmp_path) > 0


def test_engine_reset_test_counts_unreset_lines(tmp_path):
    broken = rtl_copy(tmp_path, "      chop       <= 1'b0;\n      cmp_en     <= 1'b0;\n    end else begin",
                      "      cmp_en     <= 1'b0;\n    end else begin", "chop left out of the clear", ENGINE)
    assert logic.run_reset(ENGINE, "reset_broken", [broken], tmp_path) == 1


def test_engine_bench_without_draws_fails(tmp_path):
    missing = ENGINE._replace(data={"draws": tmp_path / "cal_engine_draws.txt"})
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_checks(missing, "checks_missing", [ENGINE.rtl], tmp_path)


@pytest.mark.parametrize(
    "old, new",
    [
        ("draws 4", "draws 5"),
        (" 28 39 34\n", " 28 39\n"),
        ("group 1 b3", "group 1 t0"),
        ("fixed ", "fixes "),
    ],
    ids=["draw count", "short group line", "misnamed group", "unknown keyword"],
)
def test_engine_bench_refuses_garbled_draws(tmp_path, old, new):
    text = logic.DRAWS.read_text()
    assert old in text
    draws = tmp_path / "cal_engine_draws.txt"
    draws.write_text(text.replace(old, new, 1))
    garbled = ENGINE._replace(data={"draws": draws})
    with pytest.raises(logic.BenchError, match="no closing"):
        logic.run_checks(garbled, "checks_garbled", [ENGINE.rtl], tmp_path)


def test_draws_come_from_their_generator(tmp_path):
    output = tmp_path / "cal_engine_draws.txt"
    result = subprocess.run([sys.executable, str(DRAWS), str(output)], capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert output.read_text() == logic.DRAWS.read_text()
    first = logic.DRAWS.read_text().splitlines()[0]
    assert first.startswith("# Generated by tests/cases/cal_engine_draws.py")


CHECK_OUTPUT = "front_end_tb: case 10 passed\n{passed} passed, {failed} failed\n"
RESET_OUTPUT = "{block}_reset_tb: {samples} samples since the first reset\n{count} unknown outputs\n"


def test_closing_counts_read():
    assert logic.failed_checks("run", 0, CHECK_OUTPUT.format(passed=7000, failed=0)) == 0
    output = CHECK_OUTPUT.format(passed=6990, failed=12) + "FATAL: front_end_tb.sv:311:\n"
    assert logic.failed_checks("run", 1, output) == 12
    for block, count in ((FRONT_END, 0), (FRONT_END, 3), (FRONT_END, 24), (ENGINE, 2), (ENGINE, 150)):
        output = RESET_OUTPUT.format(block=block.name, samples=8000, count=count)
        assert logic.unknown_outputs(block, "run", 0, output) == count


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
    "block, code, output",
    [
        (FRONT_END, 0, ""),
        (FRONT_END, 1, RESET_OUTPUT.format(block="front_end", samples=8000, count=0)),
        (FRONT_END, 0, "front_end_reset_tb: 8000 samples since the first reset\n"),
        (FRONT_END, 0, RESET_OUTPUT.format(block="front_end", samples=100, count=0)),
        (FRONT_END, 0, RESET_OUTPUT.format(block="front_end", samples=8000, count=25)),
        (ENGINE, 0, RESET_OUTPUT.format(block="cal_engine", samples=8000, count=151)),
        (ENGINE, 0, RESET_OUTPUT.format(block="front_end", samples=8000, count=0)),
    ],
    ids=["empty", "fatal exit", "no closing line", "too few samples", "more than every output",
         "more than every engine output", "other block's samples"],
)
def test_unknown_counts_refused(block, code, output):
    with pytest.raises(logic.BenchError):
        logic.unknown_outputs(block, "run", code, output)


def test_missing_design_refused(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_checks(FRONT_END, "checks_missing", [tmp_path / "front_end.sv"], tmp_path)


def test_design_that_does_not_compile_refused(tmp_path):
    broken = rtl_copy(tmp_path, "endmodule", "endmodul", "module left unclosed")
    with pytest.raises(logic.BenchError, match="iverilog"):
        logic.run_checks(FRONT_END, "checks_broken", [broken], tmp_path)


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


def routed_netlist(block):
    path = logic.routed(block)
    if not path.is_file():
        pytest.fail(f"{path} is missing, run make build first")
    return path


@pytest.fixture
def gates():
    return routed_netlist(FRONT_END).read_text()


def numbered(name, count):
    return " ".join(f"{name}{i}" for i in range(count))


PORTS = {
    "front_end": (f"front_end vddd vssd clk rst_n pd {numbered('code', 10)} cal_busy {numbered('t', 15)} "
                  f"{numbered('b', 4)} s0 s1 sleep hold ready"),
    "cal_engine": (f"cal_engine vddd vssd clk rst_n pd ready cal {numbered('trim_sel', 5)} {numbered('trim_wdata', 6)} "
                   f"trim_we cmp_out cal_busy cal_valid {numbered('trim_rdata', 6)} {numbered('trim', 102)} "
                   f"{numbered('park', 18)} {numbered('cal_switch', 20)} chop cmp_en"),
}


@pytest.mark.parametrize("name", ["front_end", "cal_engine"])
def test_converter_output(tmp_path, name):
    source = routed_netlist(logic.BLOCKS[name])
    gates = source.read_text()
    spice = tmp_path / f"{name}.spice"
    result = convert(source, spice)
    print(result.stdout, result.stderr)
    assert result.returncode == 0

    lines = spice.read_text().splitlines()
    assert lines[0].startswith("*") and "generated by synth/gate_to_spice.py" in lines[0]
    assert lines[1] == ".subckt " + PORTS[name]
    assert lines[-1] == f".ends {name}"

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
        ("no ready", r"output ready;", "wire ready;", "ready should be an output"),
        ("other module", r"module front_end", "module back_end", "expected one of front_end, cal_engine"),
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
