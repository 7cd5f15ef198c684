#!/usr/bin/env python3
"""Function error of the code sequence."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dash_steer.decks import read_reference
from dash_steer.function import function_error, settled_levels
from dash_steer.linearity import worst
from dash_steer.waveform import read_table, run_file
from function_codes import CODES, COSIM_DELAY, FIRST_EDGE, FULL_SCALE, LATENCY, PERIOD, T_START

LSB10_PER_LSB = 4


def main():
    parser = argparse.ArgumentParser(description="Print the function error of the function bench.")
    parser.add_argument("--cosim", action="store_true", help="the record comes from the deck with the front end through d_cosim")
    arguments = parser.parse_args()
    start = T_START + (COSIM_DELAY if arguments.cosim else 0.0)

    # take the settled full scale from the reference operating point
    reference, _ = read_reference(run_file("reference.txt"))
    print(f"reference full scale {reference:.6e} A")

    path = run_file("function.txt")
    print(f"reading the function record from {path}")
    table = read_table(path, ["time", "i(vsense_p)"])

    levels = settled_levels(table["time"], table["i(vsense_p)"], CODES, start, PERIOD, FIRST_EDGE, LATENCY)
    error, details = function_error(levels, CODES, reference, top=FULL_SCALE)

    # list every code
    print(f"lsb {details['lsb']:.6e} A at 10 bits from the run's codes 0 and {FULL_SCALE}")
    print("  number  code  level (A)      error (LSB10)")
    for number, (code, level, code_error) in enumerate(zip(CODES, levels, details["errors"])):
        print(f"  {number:6d}  {code:4d}  {level:.6e}  {code_error:+.4f}")
    print(f"code 0 against zero {details['zero_error']:+.4f} LSB10")
    print(f"code {FULL_SCALE} against the reference {details['fullscale_error']:+.4f} LSB10")

    # the 8-bit figure is the same error in LSB of 8 bits
    print(f"max_error10_lsb = {error:.4f}")
    print(f"max_error_lsb = {error / LSB10_PER_LSB:.4f}")
    number, code_error = worst(details["errors"])
    if abs(code_error) == error:
        print(f"Worst error is {code_error:+.4f} LSB10 at code {CODES[number]} (number {number} of the sequence).")
    elif abs(details["zero_error"]) == error:
        print(f"Worst error is the level of code 0, {details['zero_error']:+.4f} LSB10 from zero.")
    else:
        print(f"Worst error is the level of code {FULL_SCALE}, {details['fullscale_error']:+.4f} LSB10 from the reference.")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"function_post: {error}")
