#!/usr/bin/env python3
"""INL, DNL and full scale of the sweep with both outputs held."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.linearity import check_log, print_figures, read_sweep
from dash_steer.waveform import run_file


def main():
    # refuse a sweep whose points fell back or failed
    log = run_file("run.log")
    print(f"checking the simulator log {log}")
    check_log(log)

    path = run_file("sweep.txt")
    print(f"reading the held-output sweep from {path}")
    currents = read_sweep(path, "isink_p")
    print(f"ifs_ma = {currents[-1] * 1e3:.4f}")
    print_figures(currents)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"held_post: {error}")
