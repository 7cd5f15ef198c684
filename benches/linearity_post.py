#!/usr/bin/env python3
"""INL and DNL of the linearity staircase."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.linearity import endpoint_inl_dnl, read_staircase, solver_faults, worst
from dash_steer.waveform import run_file


def main():
    # refuse a run whose operating point fell back or failed
    log = run_file("run.log")
    print(f"checking the simulator log {log}")
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{log}: cannot read ({error.strerror})") from None
    faults = solver_faults(text)
    if faults:
        raise ValueError(f"{log}: " + "; ".join(faults[:5]))

    path = run_file("staircase.txt")
    print(f"reading the code staircase from {path}")
    currents, drift = read_staircase(path, "i(vsense_p)")
    inl, dnl = endpoint_inl_dnl(currents)

    drift_index, drift_value = worst(drift)
    dnl_index, dnl_value = worst(dnl)
    inl_index, inl_value = worst(inl)
    print(f"full scale {currents[-1] - currents[0]:.6e} A over 255 steps")
    print(f"largest drift at the end of a step {drift_value:+.5f} LSB, at code {drift_index}")
    print(f"dnl_lsb = {abs(dnl_value):.4f}")
    print(f"inl_lsb = {abs(inl_value):.4f}")
    print(
        f"Worst DNL is {dnl_value:+.4f} LSB from code {dnl_index} to {dnl_index + 1}, "
        f"and worst INL is {inl_value:+.4f} LSB at code {inl_index}."
    )


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"linearity_post: {error}")
