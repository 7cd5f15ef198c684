#!/usr/bin/env python3
"""INL, DNL and full scale of the sweep with both outputs held."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.linearity import endpoint_inl_dnl, read_sweep, worst
from dash_steer.waveform import run_file


def main():
    path = run_file("sweep.txt")
    print(f"reading the held-output sweep from {path}")
    currents = read_sweep(path, "isink_p")
    inl, dnl = endpoint_inl_dnl(currents)
    dnl_index, dnl_value = worst(dnl)
    inl_index, inl_value = worst(inl)
    print(f"ifs_ma = {currents[-1] * 1e3:.4f}")
    print(f"dnl_lsb = {abs(dnl_value):.4f}")
    print(f"inl_lsb = {abs(inl_value):.4f}")
    print(f"Worst DNL is {dnl_value:+.4f} LSB at code {dnl_index}, worst INL {inl_value:+.4f} LSB at code {inl_index}.")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"held_post: {error}")
