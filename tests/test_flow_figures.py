"""Tests of the routed logic blocks' timing, routing and leakage figures."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))

import flow_figures  # noqa: E402
from flow_figures import FigureError  # noqa: E402
from scripts import run_script  # noqa: E402


def case_text(cases, name):
    return (cases / name).read_text()


def edited(text, old, new):
    assert old in text, f"{old!r} not in the case"
    return text.replace(old, new, 1)


# Timing report

def test_timing_report_read(cases):
    figures = flow_figures.read_timing(case_text(cases, "flow_timing.rpt"))
    assert figures["setup_ns"] == pytest.approx(1.2345, abs=1e-6)
    assert figures["hold_ns"] == pytest.approx(0.0567, abs=1e-6)
    assert figures["leakage_w"] == pytest.approx(2.5e-7, rel=1e-6)


def test_negative_slack_keeps_its_sign(cases):
    text = edited(case_text(cases, "flow_timing.rpt"), "worst slack min 0.0567", "worst slack min -0.0567")
    assert flow_figures.read_timing(text)["hold_ns"] == pytest.approx(-0.0567, abs=1e-6)


@pytest.mark.parametrize(
    "old, new",
    [
        ("figures: end\n", ""),
        ("worst slack max 1.2345\n", ""),
        ("worst slack max 1.2345", "worst slack max INF"),
        ("worst slack min 0.0567", "worst slack min 0.05x7"),
        ("Total                5.600000e-05", "Total                5.600000e-05 9.9e-01"),
        ("Group                    Internal", "Group                    Dynamic"),
        ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
        ("Found 0 partially unannotated drivers.\n", ""),
        ("figures: check_setup\n", "figures: check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
        ("figures: annotation\n", ""),
    ],
    ids=["truncated", "no setup line", "infinite slack", "garbled slack", "long total row",
         "other power table", "unannotated drivers", "no partial count", "unconstrained endpoint",
         "no annotation section"],
)
def test_timing_report_refused(cases, old, new):
    with pytest.raises(FigureError):
        flow_figures.read_timing(edited(case_text(cases, "flow_timing.rpt"), old, new))


def test_pin_requirements_read(cases):
    # Setup is the period less the worst max slack of any bit, and hold the worst
    # min slack with its sign turned: code[1] sets the setup and code[0] the hold.
    pins = flow_figures.read_timing(case_text(cases, "flow_timing.rpt"))["pins"]
    assert set(pins) == {"code", "pd", "rst_n"}
    assert pins["code"]["setup"] == pytest.approx(0.65, abs=1e-9)
    assert pins["code"]["hold"] == pytest.approx(-0.30, abs=1e-9)
    assert pins["pd"] == {"recovery": pytest.approx(1.2, abs=1e-9), "removal": pytest.approx(-0.18, abs=1e-9)}
    assert pins["rst_n"] == {"recovery": pytest.approx(1.3, abs=1e-9), "removal": pytest.approx(0.05, abs=1e-9)}


def test_pin_bits_picked_in_both_orders(cases):
    text = case_text(cases, "flow_timing.rpt")
    swapped = text.replace("code[0] max 19.4000", "code[0] max 19.3500").replace("code[1] max 19.3500", "code[1] max 19.4000")
    swapped = swapped.replace("code[0] min 0.3000", "code[0] min 0.3200").replace("code[1] min 0.3200", "code[1] min 0.3000")
    for report in (text, swapped):
        pins = flow_figures.read_timing(report)["pins"]
        assert pins["code"]["setup"] == pytest.approx(0.65, abs=1e-9)
        assert pins["code"]["hold"] == pytest.approx(-0.30, abs=1e-9)


@pytest.mark.parametrize(
    "old, new",
    [
        ("clock period 20.0000\n", ""),
        ("clock period 20.0000", "clock period -20.0000"),
        ("pin pd min 0.1800 async awake_meta$_DFF_PN0_/RESET_B\n", ""),
        ("pin code[1] min 0.3200 data", "pin code[1] min 0.32x0 data"),
        ("pin rst_n max 18.7000 async", "pin rst_n max 18.7000 data"),
        ("pin code[0] max 19.4000 data code_q[0]$_DFF_PN0_/D\n", ""),
        ("figures: pins\n", ""),
    ],
    ids=["no period", "negative period", "no removal path", "garbled slack", "mixed kinds",
         "missing bit", "no pin section"],
)
def test_pin_requirements_refused(cases, old, new):
    with pytest.raises(FigureError):
        flow_figures.read_timing(edited(case_text(cases, "flow_timing.rpt"), old, new))


def test_empty_pin_section_refused():
    with pytest.raises(FigureError, match="no input"):
        flow_figures.read_pins(["clock period 20.0000"])


def test_longest_requirement_in_both_orders():
    assert flow_figures.longest_requirement([0.65, 0.42]) == 0.65
    assert flow_figures.longest_requirement([0.42, 0.65]) == 0.65
    assert flow_figures.longest_requirement([-0.30, -0.12]) == -0.12
    assert flow_figures.longest_requirement([-0.12, -0.30]) == -0.12


def test_timing_report_with_two_corners_refused(cases):
    text = case_text(cases, "flow_timing.rpt")
    with pytest.raises(FigureError):
        flow_figures.read_timing(text + text)


def test_leakage_summed_per_corner_in_both_orders():
    blocks = {"front_end": {"slow": 1.0e-7, "fast": 2.0e-7}, "cal_engine": {"slow": 3.0e-7, "fast": 0.5e-7}}
    for order in (blocks, dict(reversed(blocks.items()))):
        summed = flow_figures.summed_leakage(order)
        assert summed == {"fast": pytest.approx(2.5e-7), "slow": pytest.approx(4.0e-7)}
        assert flow_figures.worst_leakage(summed.values()) == pytest.approx(4.0e-7)


def test_leakage_at_other_corners_refused():
    with pytest.raises(FigureError, match="same corners"):
        flow_figures.summed_leakage({"front_end": {"slow": 1e-7, "fast": 2e-7}, "cal_engine": {"slow": 3e-7}})


def test_worst_picks_in_both_orders():
    assert flow_figures.worst_slack([2.0, 0.5]) == 0.5
    assert flow_figures.worst_slack([0.5, 2.0]) == 0.5
    assert flow_figures.worst_slack([-0.1, 0.3]) == -0.1
    assert flow_figures.worst_slack([0.3, -0.1]) == -0.1
    assert flow_figures.worst_leakage([1.5e-7, 0.7e-7]) == 1.5e-7
    assert flow_figures.worst_leakage([0.7e-7, 1.5e-7]) == 1.5e-7


# Router log and report

def test_route_log_gives_the_last_count(cases):
    assert flow_figures.read_route_log(case_text(cases, "flow_route.log")) == 2


@pytest.mark.parametrize(
    "old, new",
    [
        ("[INFO DRT-0198] Complete detail routing.\n", ""),
        ("Number of violations = 2.", "Number of violations = two."),
    ],
    ids=["unfinished", "garbled last count"],
)
def test_route_log_refused(cases, old, new):
    text = edited(case_text(cases, "flow_route.log"), old, new)
    with pytest.raises(FigureError):
        flow_figures.read_route_log(text)


def test_route_report_counted(cases):
    assert flow_figures.count_route_report(case_text(cases, "flow_route_drc.rpt")) == 2
    assert flow_figures.count_route_report("") == 0


def test_truncated_route_report_refused(cases):
    text = case_text(cases, "flow_route_drc.rpt")
    with pytest.raises(FigureError):
        flow_figures.count_route_report(text[: text.rindex("\tbbox")])


# Netlist agreement

NETLIST = """* front_end
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt front_end vddd vssd clk a y
x_1_ n1 a vddd vssd sg13g2_inv_1
x_2_ y n1 vddd vssd sg13g2_inv_1
.ends front_end
"""


def test_equal_netlists_agree():
    reordered = NETLIST.replace("x_1_ n1 a vddd vssd sg13g2_inv_1\nx_2_ y n1 vddd vssd sg13g2_inv_1",
                                "X_2_ y n1 vddd vssd sg13g2_inv_1\nx_1_ n1 a vddd vssd sg13g2_inv_1")
    flow_figures.compare_netlists(flow_figures.subcircuit_instances(reordered),
                                  flow_figures.subcircuit_instances(NETLIST))


@pytest.mark.parametrize(
    "old, new",
    [
        ("x_2_ y n1 vddd vssd sg13g2_inv_1", "x_2_ y n1 vddd vssd sg13g2_inv_2"),
        ("x_2_ y n1 vddd", "x_2_ y a vddd"),
        ("x_2_ y n1 vddd vssd sg13g2_inv_1\n", ""),
        ("x_2_ y n1 vddd vssd sg13g2_inv_1\n", "x_2_ y n1 vddd vssd sg13g2_inv_1\nx_3_ y n1 vddd vssd sg13g2_inv_1\n"),
    ],
    ids=["other cell", "other net", "missing cell", "extra cell"],
)
def test_different_netlists_refused(old, new):
    with pytest.raises(FigureError):
        flow_figures.compare_netlists(flow_figures.subcircuit_instances(edited(NETLIST, old, new)),
                                      flow_figures.subcircuit_instances(NETLIST))


@pytest.mark.parametrize(
    "text",
    [
        NETLIST.replace(".subckt front_end", ".subckt other_block"),
        NETLIST.replace(".ends front_end\n", ""),
        NETLIST + NETLIST[NETLIST.index(".subckt front_end"):],
    ],
    ids=["no front_end", "unclosed", "defined twice"],
)
def test_unreadable_netlist_refused(text):
    with pytest.raises(FigureError):
        flow_figures.subcircuit_instances(text)


# Whole bench on the built flow

def routed_build():
    for block in flow_figures.BLOCKS:
        if not (ROOT / flow_figures.RESULTS / block / "base/6_final.odb").is_file():
            pytest.fail(f"the flow's results of {block} are missing, run make build first")
    return ROOT / "build" / "front_end.spice"


PINS = {
    "front_end": {"code": ("setup", "hold"), "cal_busy": ("setup", "hold"),
                  "pd": ("recovery", "removal"), "rst_n": ("recovery", "removal")},
    "cal_engine": {"ready": ("setup", "hold"), "cal": ("setup", "hold"), "trim_sel": ("setup", "hold"),
                   "trim_wdata": ("setup", "hold"), "trim_we": ("setup", "hold"), "cmp_out": ("setup", "hold"),
                   "pd": ("recovery", "removal"), "rst_n": ("recovery", "removal")},
}


def test_bench_on_the_build(tmp_path):
    netlist = routed_build()
    result = run_script("synth/flow_figures.py", tmp_path, "--netlist", netlist, timeout=300)
    assert result.returncode == 0
    figures = result.figures
    blocks, corners = flow_figures.BLOCKS, flow_figures.LIBERTY
    for name in ("setup_slack_ns", "hold_slack_ns", "route_violations", "leakage_uw"):
        assert name in figures

    # Worst slack over both blocks and corners, sums over the blocks
    for kind in ("setup", "hold"):
        assert figures[f"{kind}_slack_ns"] == min(figures[f"{block}_{kind}_slack_{corner}_ns"]
                                                  for block in blocks for corner in corners)
    assert figures["route_violations"] == sum(figures[f"{block}_route_violations"] for block in blocks)
    for corner in corners:
        assert figures[f"leakage_{corner}_uw"] == pytest.approx(
            sum(figures[f"{block}_leakage_{corner}_uw"] for block in blocks), abs=2e-6)
    assert figures["leakage_uw"] == max(figures[f"leakage_{corner}_uw"] for corner in corners)
    assert figures["cal_engine_leakage_slow_uw"] > 0 and figures["front_end_leakage_slow_uw"] > 0

    # Pin requirements of each block, the longer of both corners
    for block, ports in PINS.items():
        for port, names in ports.items():
            for name in names:
                assert figures[f"{block}_{port}_{name}_ns"] == max(figures[f"{block}_{port}_{name}_{corner}_ns"]
                                                                   for corner in corners)
    assert 0 < figures["front_end_code_setup_slow_ns"] < 20
    assert figures["front_end_cells"] > 100 and figures["cal_engine_cells"] > 500

    # Every bit of the 10-bit code and of the trim port timed at both corners
    for corner in corners:
        report = (tmp_path / f"timing_front_end_{corner}.rpt").read_text()
        for bit in range(10):
            for delay in ("max", "min"):
                assert f"pin code[{bit}] {delay} " in report, f"code[{bit}] {delay} not timed at {corner}"
        report = (tmp_path / f"timing_cal_engine_{corner}.rpt").read_text()
        for bit in range(6):
            for delay in ("max", "min"):
                assert f"pin trim_wdata[{bit}] {delay} " in report, f"trim_wdata[{bit}] {delay} not timed at {corner}"


def test_bench_refuses_another_netlist(tmp_path):
    text = routed_build().read_text()
    lines = text.splitlines()
    index = next(i for i, line in enumerate(lines) if line.endswith(" sg13g2_inv_1"))
    lines[index] = lines[index][: -len("sg13g2_inv_1")] + "sg13g2_inv_2"
    other = tmp_path / "cells.spice"
    other.write_text("\n".join(lines) + "\n")
    result = run_script("synth/flow_figures.py", tmp_path, "--netlist", other)
    assert result.returncode != 0
    assert "front_end is not the routed one" in result.stderr
    assert not result.figures


def test_bench_refuses_another_engine_in_the_netlist(tmp_path):
    engine = (ROOT / "build" / "cal_engine.spice").read_text().splitlines()
    index = next(i for i, line in enumerate(engine) if line.startswith("x") and line.endswith(" sg13g2_buf_1"))
    engine[index] = engine[index][: -len("sg13g2_buf_1")] + "sg13g2_buf_2"
    both = tmp_path / "logic.spice"
    both.write_text(routed_build().read_text() + "\n".join(engine) + "\n")
    result = run_script("synth/flow_figures.py", tmp_path, "--netlist", both)
    assert result.returncode != 0
    assert "cal_engine is not the routed one" in result.stderr


def test_bench_refuses_a_netlist_without_the_front_end(tmp_path):
    routed_build()
    result = run_script("synth/flow_figures.py", tmp_path, "--netlist", ROOT / "build" / "cal_engine.spice")
    assert result.returncode != 0
    assert "holds no front_end" in result.stderr


def test_stale_gate_view_refused(tmp_path, monkeypatch):
    routed_build()
    routed = ROOT / flow_figures.RESULTS / "cal_engine/base/6_final.v"
    (tmp_path / flow_figures.RESULTS / "cal_engine/base").mkdir(parents=True)
    (tmp_path / flow_figures.RESULTS / "cal_engine/base/6_final.v").write_text(routed.read_text())
    (tmp_path / "build/cal_engine.spice").write_text((ROOT / "build/cal_engine.spice").read_text())
    stale = routed.read_text().replace("sg13g2_buf_1 ", "sg13g2_buf_2 ", 1)
    assert stale != routed.read_text()
    (tmp_path / "build/cal_engine.v").write_text(stale)
    monkeypatch.chdir(tmp_path)
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    with pytest.raises(FigureError, match="build/cal_engine.v is not the routed"):
        flow_figures.match_netlist("cal_engine", ROOT / "build/front_end.spice", cells, tmp_path)


def test_subcircuit_found_by_name():
    assert flow_figures.has_subcircuit(NETLIST, "front_end")
    assert flow_figures.has_subcircuit(NETLIST.upper(), "front_end")
    assert not flow_figures.has_subcircuit(NETLIST, "cal_engine")


def test_bench_without_netlist_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    result = subprocess.run([sys.executable, str(ROOT / "synth/flow_figures.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST" in result.stderr


def test_bench_without_flow_results_fails(tmp_path, monkeypatch):
    netlist = routed_build()
    monkeypatch.setattr(flow_figures, "RESULTS", tmp_path / "results")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["flow_figures.py", "--netlist", str(netlist)])
    cwd = os.getcwd()
    try:
        with pytest.raises(FigureError, match="6_final.v"):
            flow_figures.main()
    finally:
        os.chdir(cwd)
