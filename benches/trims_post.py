#!/usr/bin/env python3
"""Trim lines against the codes written through the trim port."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer.trims import WRITTEN, expected_levels, read_trim_lines, wrong_lines  # noqa: E402
from dash_steer.waveform import run_file  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--start", type=float, required=True, help="first time judged, in s")
    parser.add_argument("--nominal", action="store_true", help="nothing written: every trim at code 32")
    arguments = parser.parse_args()
    vddd = float(os.environ["SIGNOFF_VDDD"])

    path = run_file("trims.txt")
    print(f"reading the trim lines from {path}, judged from {arguments.start * 1e6:g} us on")
    time, voltages = read_trim_lines(path)
    written = {} if arguments.nominal else WRITTEN
    found = wrong_lines(time, voltages, expected_levels(written), vddd, arguments.start)
    print(("written " + ", ".join(f"{group} at code {code}" for group, code in written.items()) + ", every other"
           if written else "every") + " trim at code 32")
    for line, when in found[:10]:
        print(f"  {line} leaves its level at {when * 1e6:.4f} us")
    print(f"trim_errors = {len(found)}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError) as error:
        sys.exit(f"trims_post: {error}")
