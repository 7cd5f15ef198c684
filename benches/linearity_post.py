#!/usr/bin/env python3
"""INL and DNL of the linearity staircase."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.linearity import check_log, print_figures, read_staircase, worst
from dash_steer.waveform import run_file


def main():
    # refuse a run whose operating point fell back or failed
    log = run_file("run.log")
    print(f"checking the simulator log {log}")
    check_log(log)

    path = run_file("staircase.txt")
    print(f"reading the code staircase from {path}")
    currents, drift = read_staircase(path, "i(vsense_p)")
    drift_index, drift_value = worst(drift)
    print(f"largest drift at the end of a step {drift_value:+.5f} LSB, at code {drift_index}")
    print_figures(currents)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"linearity_post: {error}")
