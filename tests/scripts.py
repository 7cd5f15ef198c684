"""Runner of the project's scripts as the sign-off tool runs them."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_script(script, folder, *arguments, timeout=120):
    """Run a script of the project in a work folder and collect its name = number lines."""
    command = [sys.executable, str(ROOT / script), *[str(argument) for argument in arguments]]
    print("running", " ".join(command), "in", folder)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=timeout,
                            env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(result.stdout, result.stderr)
    result.figures = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            result.figures[name.strip()] = float(number)
    return result
