#!/usr/bin/env python3
"""Largest voltage across the terminals of any lv device of the core."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer.stress import read_devices, read_stress, worst_stress  # noqa: E402
from dash_steer.waveform import run_file  # noqa: E402

DEVICES = ROOT / "benches" / "lv_devices.txt"

# The bridges of d_cosim step from their operating-point levels in the first
# nanoseconds of the run, which no state of the macro does.
START_S = 10e-9

# A line edge kicks the logic inputs of the level shifters about 20 mV past vddd
# through the gate of their hv pull-downs for well under a nanosecond, so a level
# counts once it has held for 1 ns.
HOLD_S = 1e-9


def main():
    devices = read_devices(DEVICES)
    print(f"{len(devices)} lv devices from {DEVICES}")
    path = run_file("stress.txt")
    print(f"reading the stress record from {path}")
    time, voltages = read_stress(path, devices)
    volts, device, when = worst_stress(time, voltages, devices, START_S, HOLD_S)
    print(f"from {START_S * 1e9:g} ns on, each level held for {HOLD_S * 1e9:g} ns")
    print(f"lv_stress_v = {volts:.4f}")
    print(f"Largest is {volts:.4f} V across {device} at {when * 1e6:.4f} us.")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"stress_post: {error}")
