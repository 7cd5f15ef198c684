"""Shared helpers of the measurement tests."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# keep numpy on one thread in every test and post script
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

sys.path.append(str(ROOT))
sys.path.append(str(ROOT / "benches"))


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"


@pytest.fixture
def run_post():
    """Return a runner of post scripts that works as the sign-off tool does."""

    def run(script, folder, *arguments):
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        print(f"running {script} {' '.join(arguments)} in {folder}")
        result = subprocess.run(
            [sys.executable, str(ROOT / "benches" / script), *arguments],
            cwd=ROOT,
            env=environment,
            capture_output=True,
            text=True,
            timeout=60,
        )
        print(result.stdout, result.stderr)

        # collect the name = number lines
        result.figures = {}
        for line in result.stdout.splitlines():
            name, equals, number = line.partition(" = ")
            if equals:
                result.figures[name.strip()] = float(number)
        return result

    return run


@pytest.fixture
def edit_lines():
    """Return a writer of a case file's copy with some lines changed."""

    def edit(source, target, change):
        lines = Path(source).read_text().splitlines()
        Path(target).write_text("\n".join(change(lines)) + "\n")
        return target

    return edit
