"""Shared helpers of the measurement tests."""

import os
import sys
from pathlib import Path

import pytest

from scripts import run_script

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
        return run_script(Path("benches") / script, folder, *arguments, timeout=60)

    return run


@pytest.fixture
def edit_lines():
    """Return a writer of a case file's copy with some lines changed."""

    def edit(source, target, change):
        lines = Path(source).read_text().splitlines()
        Path(target).write_text("\n".join(change(lines)) + "\n")
        return target

    return edit
