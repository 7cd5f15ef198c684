#!/usr/bin/env python3
"""Major-carry glitch impulse."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.glitch import major_carry, worst_impulse
from dash_steer.linearity import check_log
from dash_steer.waveform import read_table, run_file

CHANGES = ["127_128", "128_127"]
COLUMNS = ["time", "v(ioutp)", "v(ioutn)", "v(xdut.seg7)"]


def main():
    # refuse a run that fell back or failed
    log = run_file("run.log")
    print(f"checking the simulator log {log}")
    check_log(log)

    path = run_file("glitch.txt")
    print(f"reading the glitch record from {path}")
    table = read_table(path, COLUMNS)
    if next(iter(table)) != "time":
        raise ValueError(f"{path}: scale is {next(iter(table))}, expected time")
    results = major_carry(table["time"], table["v(ioutp)"], table["v(ioutn)"], table["v(xdut.seg7)"])

    # list each change
    for change, result in zip(CHANGES, results):
        begin, end = result["window"]
        print(f"code {change.replace('_', ' to ')}: line at {result['mark'] * 1e9:.3f} ns, "
              f"levels {result['before'] * 1e3:+.4f} and {result['after'] * 1e3:+.4f} mV, "
              f"half-way at {result['instant'] * 1e9:.3f} ns, window {begin * 1e9:.3f} to {end * 1e9:.3f} ns")

    # print the figures
    for change, result in zip(CHANGES, results):
        print(f"area_{change}_pvs = {result['area'] * 1e12:+.4f}")
    for change, result in zip(CHANGES, results):
        print(f"peak_{change}_mv = {result['peak'] * 1e3:+.4f}")
    index, area = worst_impulse([result["area"] for result in results])
    print(f"impulse_pvs = {abs(area) * 1e12:.4f}")
    print(f"The larger glitch is {area * 1e12:+.4f} pV s, at code {CHANGES[index].replace('_', ' to ')}.")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"glitch_post: {error}")
