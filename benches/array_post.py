#!/usr/bin/env python3
"""INL and DNL of the unit array from its group currents."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.groups import GROUPS, code_currents
from dash_steer.linearity import print_figures
from dash_steer.waveform import read_table, run_file


def main():
    path = run_file("groups.txt")
    print(f"reading the group currents from {path}")
    columns = [f"i(vmeas_{group})" for group in GROUPS]
    table = read_table(path, ["v(level)"] + columns)
    if len(table["v(level)"]) != 1:
        raise ValueError(f"{path}: {len(table['v(level)'])} rows, expected one operating point")

    # sum the groups code by code
    groups = {group: float(table[f"i(vmeas_{group})"][0]) for group in GROUPS}
    print(f"drains held at {table['v(level)'][0]:.4f} V")
    for group, current in groups.items():
        print(f"  {group:5s} {current * 1e6:10.4f} uA")
    print_figures(code_currents(groups))


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"array_post: {error}")
