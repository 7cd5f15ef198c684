"""Trim lines held by the calibration engine."""

import numpy as np

from dash_steer.calibration import NOMINAL_TRIM, ORDER, TRIM_BITS
from dash_steer.waveform import read_table

# Trims that the wake-up, power-down and function benches write through the trim port,
# away from code 32 in both directions, with bits set and cleared
WRITTEN = {"t0": 45, "b2": 20}


def line_name(group, bit):
    return f"trim_{group}_{bit}"


def expected_levels(written=None):
    """Return {line: 0 or 1} of every trim line with the written codes and code 32 elsewhere."""
    codes = {group: NOMINAL_TRIM for group in ORDER}
    for group, code in (written or {}).items():
        if group not in codes:
            raise ValueError(f"group {group} has no trim")
        if not (isinstance(code, int) and 0 <= code < 1 << TRIM_BITS):
            raise ValueError(f"trim code {code!r} of {group} is not a whole code 0 to {(1 << TRIM_BITS) - 1}")
        codes[group] = code
    return {line_name(group, bit): code >> bit & 1 for group, code in codes.items() for bit in range(TRIM_BITS)}


def wrong_lines(time, voltages, levels, vddd, start):
    """Return [(line, time)] of every trim line that leaves its level from start on.

    A line is high above vddd / 2 and low below it. Raise ValueError on a missing line
    or no sample from start on.
    """
    time = np.asarray(time, dtype=float)
    keep = time >= start
    if not np.any(keep):
        raise ValueError(f"no sample from {start:g} s on")
    missing = [line for line in levels if line not in voltages]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    found = []
    for line, level in levels.items():
        high = np.asarray(voltages[line], dtype=float)[keep] > vddd / 2
        bad = np.flatnonzero(high != bool(level))
        if bad.size:
            found.append((line, float(time[keep][bad[0]])))
    return found


def read_trim_lines(path, prefix="xdut."):
    """Return (time, {line: V}) of every trim line in a wrdata table of v(prefix + line)."""
    names = list(expected_levels())
    table = read_table(path, [f"v({prefix}{name})" for name in names])
    return table[next(iter(table))], {name: table[f"v({prefix}{name})"] for name in names}
