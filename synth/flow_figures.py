#!/usr/bin/env python3
"""Timing, routing and leakage of the routed logic blocks."""

# The figures come from the flow that `make build` ran under build/flow. This script
# does not run the flow again: it times each block's routed database in OpenROAD, one
# corner at a time, and reads the detailed router's own log and report.

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "synth"))
sys.dont_write_bytecode = True

import gate_to_spice  # noqa: E402

BLOCKS = ("front_end", "cal_engine")
FLOW = Path("build/flow")
RESULTS = FLOW / "results/ihp-sg13g2"
LOGS = FLOW / "logs/ihp-sg13g2"
REPORTS = FLOW / "reports/ihp-sg13g2"
CONSTRAINTS = Path("synth/flow")
SCRIPT = Path("synth/flow/figures.tcl")

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(NUMBER, text):
        raise FigureError(f"{what} is not a number: {text!r}")
    return float(text)


def section(text, start, end):
    """Lines between two marker lines of the timing script."""
    lines = text.splitlines()
    try:
        first = lines.index(start)
        last = lines.index(end, first)
    except ValueError:
        raise FigureError(f"no '{start}' section closed by '{end}'") from None
    return lines[first + 1:last]


def read_timing(text):
    """Worst setup and hold slack in ns and leakage in W from one corner's report."""
    lines = text.splitlines()
    if "figures: end" not in lines:
        raise FigureError("the timing report is truncated (no 'figures: end')")

    # Worst slacks
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FigureError(f"expected one 'worst slack {kind}' line, found {len(found)}")
        slacks[kind] = number(found[0], f"worst slack {kind}")

    # Leakage from the power table
    header = [line for line in lines if line.split()[:4] == ["Group", "Internal", "Switching", "Leakage"]]
    totals = [line.split() for line in lines if line.startswith("Total ")]
    if len(header) != 1 or len(totals) != 1:
        raise FigureError("no power table with one Total row")
    total = totals[0]
    if len(total) != 6 or not total[5].endswith("%"):
        raise FigureError(f"unreadable Total row: {' '.join(total)}")
    leakage = number(total[3], "leakage power")
    if leakage < 0:
        raise FigureError(f"negative leakage power {leakage}")

    # Parasitics on every driver
    annotation = section(text, "figures: annotation", "figures: check_setup")
    for kind in ("unannotated", "partially unannotated"):
        found = re.findall(rf"^Found (\d+) {kind} drivers\.$", "\n".join(annotation), re.M)
        if len(found) != 1:
            raise FigureError(f"no count of {kind} drivers")
        if int(found[0]) != 0:
            raise FigureError(f"{found[0]} {kind} drivers: the parasitics do not cover the netlist")

    # Constraints complete
    problems = [line for line in section(text, "figures: check_setup", "figures: pins") if line.strip()]
    if problems:
        raise FigureError("check_setup reports: " + " / ".join(problems))

    return {"setup_ns": slacks["max"], "hold_ns": slacks["min"], "leakage_w": leakage,
            "pins": read_pins(section(text, "figures: pins", "figures: end"))}


def read_pins(lines):
    """Setup and hold, or recovery and removal, in ns of each input against clk, worst over its bits."""
    periods = [line.split()[2:] for line in lines if line.startswith("clock period ")]
    if len(periods) != 1 or len(periods[0]) != 1:
        raise FigureError("no single clock period in the pin section")
    period = number(periods[0][0], "clock period")
    if period <= 0:
        raise FigureError(f"clock period {period} is not positive")

    # Collect the worst slack of every bit
    slacks = {}
    for line in lines:
        if line.startswith("clock period "):
            continue
        match = re.fullmatch(rf"pin (\w+)(?:\[\d+\])? (max|min) ({NUMBER}) (data|async) \S+", line.strip())
        if not match:
            raise FigureError(f"unreadable pin line: {line}")
        port, delay, slack, kind = match.groups()
        slacks.setdefault((port, kind), {}).setdefault(delay, []).append(number(slack, f"{port} slack"))
    if not slacks:
        raise FigureError("the pin section times no input")

    # Turn slacks into requirements
    names = {"data": ("setup", "hold"), "async": ("recovery", "removal")}
    pins = {}
    for (port, kind), found in sorted(slacks.items()):
        if port in pins:
            raise FigureError(f"{port} reaches both data and asynchronous pins")
        if set(found) != {"max", "min"} or len(found["max"]) != len(found["min"]):
            raise FigureError(f"{port} lacks a max or a min path on some bit")
        early, late = names[kind]
        pins[port] = {early: period - min(found["max"]), late: -min(found["min"])}
    return pins


def read_route_log(text):
    """Violations left by the detailed router, from its log."""
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.$", text, re.M):
        raise FigureError("the router log does not show a completed detailed route")
    counts = [line for line in text.splitlines() if "DRT-0199" in line]
    if not counts:
        raise FigureError("the router log gives no violation count")
    last = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", counts[-1].strip())
    if not last:
        raise FigureError(f"unreadable violation count: {counts[-1].strip()}")
    return int(last.group(1))


def count_route_report(text):
    """Violations listed in the detailed router's report."""
    entries = [line for line in text.splitlines() if line.startswith("violation type:")]
    boxes = [line for line in text.splitlines() if line.strip().startswith("bbox = ")]
    if len(entries) != len(boxes):
        raise FigureError(f"router report has {len(entries)} violations but {len(boxes)} boxes")
    return len(entries)


def worst_slack(values):
    return min(values)


def worst_leakage(values):
    return max(values)


def summed_leakage(blocks):
    """Leakage in W of all blocks together at each corner, from {block: {corner: W}}."""
    corners = {corner for found in blocks.values() for corner in found}
    if any(set(found) != corners for found in blocks.values()):
        raise FigureError("the blocks' leakage is not given at the same corners")
    return {corner: sum(found[corner] for found in blocks.values()) for corner in sorted(corners)}


def longest_requirement(values):
    return max(values)


def has_subcircuit(text, name):
    return any(line.split()[:2] == [".subckt", name] for line in text.lower().splitlines())


def subcircuit_instances(text, name="front_end"):
    """Instance lines of one subcircuit, each as a tuple of lower-case words."""
    instances = []
    inside = found = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if found:
                raise FigureError(f"subcircuit {name} is defined twice")
            inside = found = True
        elif inside and head == ".ends":
            inside = False
        elif inside:
            if head.startswith("+") or head.startswith("."):
                raise FigureError(f"unexpected line in {name}: {line}")
            instances.append(tuple(word.lower() for word in words))
    if not found or inside:
        raise FigureError(f"no complete subcircuit {name}")
    if not instances:
        raise FigureError(f"subcircuit {name} is empty")
    return sorted(instances)


def compare_netlists(simulated, routed, name="front_end"):
    """Refuse a simulated netlist whose cells differ from the routed one's."""
    extra = sorted(set(simulated) - set(routed))
    missing = sorted(set(routed) - set(simulated))
    if extra or missing or len(simulated) != len(routed):
        lines = [f"{len(simulated)} cells simulated, {len(routed)} in the routed netlist"]
        lines += [f"only simulated: {' '.join(words)}" for words in extra[:5]]
        lines += [f"only routed: {' '.join(words)}" for words in missing[:5]]
        raise FigureError(f"the simulated {name} is not the routed one: " + "; ".join(lines))


def required(path):
    if not path.is_file() or path.stat().st_size == 0:
        raise FigureError(f"missing or empty {path}; run make build first")
    return path


def time_corner(block, corner, liberty, folder):
    report = folder / f"timing_{block}_{corner}.rpt"
    results = RESULTS / block / "base"
    environment = dict(
        os.environ,
        FIGURES_CORNER=corner,
        FIGURES_LIBERTY=str(liberty),
        FIGURES_ODB=str(required(results / "6_final.odb")),
        FIGURES_SDC=str(required(CONSTRAINTS / block / "constraint.sdc")),
        FIGURES_SPEF=str(required(results / "6_final.spef")),
    )
    print(f"flow_figures: timing {block} at the {corner} corner with {liberty.name}", flush=True)
    result = subprocess.run(
        ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(SCRIPT)],
        cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300,
    )
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FigureError(f"openroad stopped with {result.returncode} on {block} at the {corner} corner, see {report}")
    return read_timing(result.stdout)


def match_netlist(block, netlist, cells, folder):
    """Compare the simulated views of a block with its routed netlist; return its cell count.

    The SPICE view is the subcircuit in the given netlist where it holds one, and
    build/BLOCK.spice otherwise. build/BLOCK.v, which d_cosim runs, must be the routed
    netlist itself.
    """
    routed_verilog = required(RESULTS / block / "base/6_final.v")
    converted = folder / f"routed_{block}.spice"
    try:
        gate_to_spice.convert(routed_verilog, converted, required(cells / "spice/sg13g2_stdcell.spice"))
    except gate_to_spice.NetlistError as error:
        raise FigureError(f"cannot convert the routed {block}: {error}") from None
    routed = subcircuit_instances(converted.read_text(), block)

    text = netlist.read_text()
    simulated = netlist if has_subcircuit(text, block) else required(Path("build") / f"{block}.spice")
    print(f"flow_figures: comparing {simulated} with {routed_verilog}", flush=True)
    compare_netlists(subcircuit_instances(simulated.read_text(), block), routed, block)
    if required(Path("build") / f"{block}.v").read_text() != routed_verilog.read_text():
        raise FigureError(f"build/{block}.v is not the routed {block}; run make build")
    print(f"flow_figures: the simulated {block} matches the routed one ({len(routed)} cells)")
    return len(routed)


def route_violations(block):
    """Violations left by the detailed router on a block, agreed by its log and its report."""
    log = LOGS / block / "base/5_2_route.log"
    print(f"flow_figures: reading the detailed route of {log}", flush=True)
    logged = read_route_log(required(log).read_text())
    report = REPORTS / block / "base/5_route_drc.rpt"
    if not report.is_file():
        raise FigureError(f"missing {report}")
    listed = count_route_report(report.read_text())
    if listed != logged:
        raise FigureError(f"the router log of {block} gives {logged} violations and its report lists {listed}")
    return logged


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="SPICE netlist that holds the simulated front_end (default: $SIGNOFF_NETLIST)")
    arguments = parser.parse_args()
    os.chdir(ROOT)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FigureError("PDK_ROOT is not set")
    cells = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_figures_"))

    # Match the simulated netlists to the routed ones
    if not arguments.netlist:
        raise FigureError("no netlist given and SIGNOFF_NETLIST is not set")
    netlist = required(Path(arguments.netlist))
    if not has_subcircuit(netlist.read_text(), "front_end"):
        raise FigureError(f"{netlist} holds no front_end")
    for block in BLOCKS:
        print(f"{block}_cells = {match_netlist(block, netlist, cells, folder)}")

    # Time each block at each corner alone
    figures = {block: {} for block in BLOCKS}
    for block in BLOCKS:
        for corner, name in LIBERTY.items():
            found = figures[block][corner] = time_corner(block, corner, required(cells / "lib" / name), folder)
            print(f"{block}_setup_slack_{corner}_ns = {found['setup_ns']:.4f}")
            print(f"{block}_hold_slack_{corner}_ns = {found['hold_ns']:.4f}")
            print(f"{block}_leakage_{corner}_uw = {found['leakage_w'] * 1e6:.6f}")
            for port, times in found["pins"].items():
                for kind, value in times.items():
                    print(f"{block}_{port}_{kind}_{corner}_ns = {value:.4f}")

    # Read the router's results
    violations = {block: route_violations(block) for block in BLOCKS}
    for block in BLOCKS:
        print(f"{block}_route_violations = {violations[block]}")

    # Worst slack over both blocks and corners, summed violations and leakage
    timed = [found for corners in figures.values() for found in corners.values()]
    leakage = summed_leakage({block: {corner: found["leakage_w"] for corner, found in corners.items()}
                              for block, corners in figures.items()})
    for corner, value in leakage.items():
        print(f"leakage_{corner}_uw = {value * 1e6:.6f}")
    print(f"setup_slack_ns = {worst_slack(found['setup_ns'] for found in timed):.4f}")
    print(f"hold_slack_ns = {worst_slack(found['hold_ns'] for found in timed):.4f}")
    print(f"route_violations = {sum(violations.values())}")
    print(f"leakage_uw = {worst_leakage(leakage.values()) * 1e6:.6f}")

    # Pin requirements of each block, the longer of both corners
    for block, corners in figures.items():
        names = {(port, kind) for found in corners.values() for port, times in found["pins"].items() for kind in times}
        for port, kind in sorted(names):
            values = [found["pins"].get(port, {}).get(kind) for found in corners.values()]
            if None in values:
                raise FigureError(f"the {kind} of {block} {port} is not timed at every corner")
            print(f"{block}_{port}_{kind}_ns = {longest_requirement(values):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FigureError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"flow_figures: {error}")
