#!/usr/bin/env python3
"""Front-end logic bench and reset test in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "front_end.sv"
ROUTED = ROOT / "build/flow/results/ihp-sg13g2/front_end/base/6_final.v"
CHECKS = ROOT / "tests/logic/front_end_tb.sv"
RESET = ROOT / "tests/logic/front_end_reset_tb.sv"

CHECK_CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
RESET_CLOSING = re.compile(r"^(\d+) unknown outputs$", re.M)
SAMPLES = re.compile(r"^front_end_reset_tb: (\d+) samples since the first reset$", re.M)
OUTPUTS = 23
MIN_CHECKS = 5000
MIN_SAMPLES = 5000
TIMEOUT = 600


class BenchError(Exception):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    return [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]


def simulate(name, sources, folder):
    """Compile and run one bench; return vvp's exit code and output."""
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"{name}: missing {source}")
    image = folder / f"{name}.vvp"
    print(f"logic: compiling {name} from {', '.join(Path(s).name for s in sources)}", flush=True)
    compiled = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), *map(str, sources)],
        cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
    )
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog stopped with {compiled.returncode}:\n{compiled.stderr}")

    print(f"logic: running {name}", flush=True)
    result = subprocess.run(
        [tool("vvp"), "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
    )
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def failed_checks(name, code, output):
    """Failed checks of a self-checking run, from its closing count."""
    found = CHECK_CLOSING.findall(output)
    if not found:
        raise BenchError(f"{name}: no closing 'N passed, N failed' line (exit {code})")
    passed, failed = (int(value) for value in found[-1])

    # The bench stops with $fatal after a failure, so a failed count goes with exit 1
    if (failed == 0) != (code == 0) or code not in (0, 1):
        raise BenchError(f"{name}: exit {code} does not fit {failed} failed checks")
    if passed + failed < MIN_CHECKS:
        raise BenchError(f"{name}: only {passed + failed} checks ran, fewer than {MIN_CHECKS}")
    return failed


def unknown_outputs(name, code, output):
    """Output bits seen unknown in a reset-test run, from its closing count."""
    if code != 0:
        raise BenchError(f"{name}: vvp exited with {code}")
    found = RESET_CLOSING.findall(output)
    if not found:
        raise BenchError(f"{name}: no closing 'N unknown outputs' line")
    samples = SAMPLES.findall(output)
    if not samples or int(samples[-1]) < MIN_SAMPLES:
        raise BenchError(f"{name}: fewer than {MIN_SAMPLES} samples taken")
    count = int(found[-1])
    if count > OUTPUTS:
        raise BenchError(f"{name}: {count} unknown outputs of {OUTPUTS}")
    return count


def run_checks(name, design, folder):
    code, output = simulate(name, [CHECKS, *design], folder)
    failed = failed_checks(name, code, output)
    print(f"logic: {name} ended with {failed} failed checks", flush=True)
    return failed


def run_reset(name, design, folder):
    code, output = simulate(name, [RESET, *design], folder)
    count = unknown_outputs(name, code, output)
    print(f"logic: {name} saw {count} unknown outputs", flush=True)
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--gates", type=Path, default=ROUTED, help="the flow's final netlist")
    arguments = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    rtl = [arguments.rtl]
    gates = [arguments.gates, *kit_models()]

    # Self-checking bench
    failures = {"rtl": run_checks("checks_rtl", rtl, folder),
                "gates": run_checks("checks_gates", gates, folder)}

    # Reset test
    unknown = {"rtl": run_reset("reset_rtl", rtl, folder),
               "gates": run_reset("reset_gates", gates, folder)}

    for view in ("rtl", "gates"):
        print(f"failures_{view} = {failures[view]}")
        print(f"unknown_outputs_{view} = {unknown[view]}")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {sum(unknown.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
