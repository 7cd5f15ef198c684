#!/usr/bin/env python3
"""Wake-up time from the release of pd."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.decks import read_reference
from dash_steer.settling import settling_time
from dash_steer.waveform import read_table, run_file
from dash_steer.wakeup import line_release, release_figures

BAND_LSB = 0.5
FULL_SCALE10 = 1023
LSB10_PER_LSB = 4
SUFFIXES = {"meg": 1e6, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def seconds(text):
    """Read a time such as 1e-7 or 100n."""
    for suffix, scale in SUFFIXES.items():
        if text.lower().endswith(suffix):
            try:
                return float(text[: -len(suffix)]) * scale
            except ValueError:
                break
    try:
        return float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a time: {text}") from None


def main():
    parser = argparse.ArgumentParser(description="Print the wake-up time of the wakeup bench.")
    parser.add_argument("--release", type=seconds, required=True, help="fall of pd at the pin (1e-7 or 100n)")
    arguments = parser.parse_args()

    # take the settled full scale at code 1023 from the reference operating point
    reference_p, reference_n = read_reference(run_file("reference.txt"))
    lsb10 = reference_p / FULL_SCALE10
    print(f"reference full scale {reference_p:.6e} A")

    path = run_file("wakeup.txt")
    print(f"reading the wake-up record from {path}")
    columns = ["time", "i(vsense_p)", "i(vsense_n)", "v(ioutp)", "v(ioutn)", "v(xdut.seg0)"]
    table = read_table(path, columns)

    # settle to half an LSB at 8 and at 10 bits
    wake = settling_time(table["time"], table["i(vsense_p)"], reference_p, BAND_LSB * LSB10_PER_LSB * lsb10,
                         arguments.release)
    print(f"t_wake_us = {wake * 1e6:.4f}")
    wake10 = settling_time(table["time"], table["i(vsense_p)"], reference_p, BAND_LSB * lsb10, arguments.release)
    print(f"t_wake10_us = {wake10 * 1e6:.4f}")

    # judge both outputs from the fall of pd
    settled = reference_p + reference_n
    line = table["v(xdut.seg0)"]
    lines = line_release(table["time"], line, arguments.release, line.max() / 2)
    total = table["i(vsense_p)"] + table["i(vsense_n)"]
    lowest = np.minimum(table["v(ioutp)"], table["v(ioutn)"])
    overshoot, floor, error = release_figures(table["time"], total, lowest, arguments.release, lines, settled)
    print(f"lines released {(lines - arguments.release) * 1e6:.4f} us after pd, settled output sum {settled:.6e} A")
    print(f"sum_overshoot_pct = {overshoot:.4f}")
    print(f"output_min_v = {floor:.4f}")
    print(f"release_error_pct = {error:.5f}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"wakeup_post: {error}")
