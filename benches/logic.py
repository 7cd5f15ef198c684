#!/usr/bin/env python3
"""Logic benches and reset tests of the front end and the calibration engine in Icarus."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RESULTS = ROOT / "build/flow/results/ihp-sg13g2"
DRAWS = ROOT / "tests/cases/cal_engine_draws.txt"

# Each block's RTL, benches, output bits and the files its self-checking bench reads
Block = namedtuple("Block", "name rtl checks reset outputs data")
BLOCKS = {
    "front_end": Block("front_end", ROOT / "rtl/front_end.sv", ROOT / "tests/logic/front_end_tb.sv",
                       ROOT / "tests/logic/front_end_reset_tb.sv", 24, {}),
    "cal_engine": Block("cal_engine", ROOT / "rtl/cal_engine.sv", ROOT / "tests/logic/cal_engine_tb.sv",
                        ROOT / "tests/logic/cal_engine_reset_tb.sv", 150, {"draws": DRAWS}),
}
VIEWS = ("rtl", "gates")

CHECK_CLOSING = re.compile(r"^(\d+) passed, (\d+) failed$", re.M)
RESET_CLOSING = re.compile(r"^(\d+) unknown outputs$", re.M)
MIN_CHECKS = 5000
MIN_SAMPLES = 5000
TIMEOUT = 600


def routed(block):
    """The flow's final netlist of a block."""
    return RESULTS / block.name / "base/6_final.v"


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


def simulate(name, sources, folder, data=None):
    """Compile and run one bench; return vvp's exit code and output."""
    data = data or {}
    for source in [*sources, *data.values()]:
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
    plusargs = [f"+{key}={Path(path).resolve()}" for key, path in data.items()]
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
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


def unknown_outputs(block, name, code, output):
    """Output bits seen unknown in a reset-test run, from its closing count."""
    if code != 0:
        raise BenchError(f"{name}: vvp exited with {code}")
    found = RESET_CLOSING.findall(output)
    if not found:
        raise BenchError(f"{name}: no closing 'N unknown outputs' line")
    samples = re.findall(rf"^{block.name}_reset_tb: (\d+) samples since the first reset$", output, re.M)
    if not samples or int(samples[-1]) < MIN_SAMPLES:
        raise BenchError(f"{name}: fewer than {MIN_SAMPLES} samples taken")
    count = int(found[-1])
    if count > block.outputs:
        raise BenchError(f"{name}: {count} unknown outputs of {block.outputs}")
    return count


def run_checks(block, name, design, folder):
    code, output = simulate(name, [block.checks, *design], folder, block.data)
    failed = failed_checks(name, code, output)
    print(f"logic: {name} ended with {failed} failed checks", flush=True)
    return failed


def run_reset(block, name, design, folder):
    code, output = simulate(name, [block.reset, *design], folder)
    count = unknown_outputs(block, name, code, output)
    print(f"logic: {name} saw {count} unknown outputs", flush=True)
    return count


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    models = kit_models()

    # Self-checking bench and reset test of each block, RTL and routed netlist
    failures, unknown = {}, {}
    for block in BLOCKS.values():
        designs = {"rtl": [block.rtl], "gates": [routed(block), *models]}
        for view in VIEWS:
            failures[block.name, view] = run_checks(block, f"checks_{block.name}_{view}", designs[view], folder)
        for view in VIEWS:
            unknown[block.name, view] = run_reset(block, f"reset_{block.name}_{view}", designs[view], folder)

    for (block, view), count in failures.items():
        print(f"failures_{block}_{view} = {count}")
        print(f"unknown_outputs_{block}_{view} = {unknown[block, view]}")
    print(f"failures = {sum(failures.values())}")
    print(f"unknown_outputs = {sum(unknown.values())}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"logic: {error}")
