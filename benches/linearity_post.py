#!/usr/bin/env python3
"""INL and DNL of the linearity sweep."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.linearity import endpoint_inl_dnl, read_sweep, worst
from dash_steer.waveform import run_file


def main():
    path = run_file("sweep.txt")
    print(f"reading the code sweep from {path}")
    currents = read_sweep(path, "i(vsense_p)")
    inl, dnl = endpoint_inl_dnl(currents)

    dnl_index, dnl_value = worst(dnl)
    inl_index, inl_value = worst(inl)
    print(f"full scale {currents[-1] - currents[0]:.6e} A over 255 steps")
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
