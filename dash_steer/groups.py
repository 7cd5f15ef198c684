"""Output current of every code from the group currents."""

import numpy as np

SEGMENTS = [f"t{k}" for k in range(15)]
BITS = ["b0", "b1", "b2", "b3"]
GROUPS = SEGMENTS + BITS + ["dump"]
CODES = 256


def steered(code):
    """Return the groups steered to ioutp at a code."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0 to {CODES - 1}")
    upper = code >> 4
    on = [f"t{k}" for k in range(15) if upper > k]
    on += [f"b{bit}" for bit in range(4) if (code >> bit) & 1]
    return on


def code_currents(group_currents):
    """Return the ioutp current of every code, summed from {group: current}.

    The dump unit is steered to ioutn at every code, so it is not needed. Raise
    ValueError on a missing or non-finite group current.
    """
    missing = [group for group in SEGMENTS + BITS if group not in group_currents]
    if missing:
        raise ValueError(f"no current for group {', '.join(missing)}")
    values = {group: float(group_currents[group]) for group in SEGMENTS + BITS}
    bad = [group for group, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite current for group {', '.join(bad)}")
    return np.array([sum(values[group] for group in steered(code)) for code in range(CODES)])


# 10-bit mode
SUB_CELLS = ["s0", "s1"]
GROUPS10 = SEGMENTS + BITS + SUB_CELLS + ["scal", "dump"]
CODES10 = 1024


def steered10(code):
    """Return the groups steered to ioutp at a 10-bit code."""
    if not 0 <= code < CODES10:
        raise ValueError(f"code {code} is outside 0 to {CODES10 - 1}")
    upper = code >> 6
    on = [f"t{k}" for k in range(15) if upper > k]
    on += [f"b{bit}" for bit in range(4) if (code >> (bit + 2)) & 1]
    on += [f"s{bit}" for bit in range(2) if (code >> bit) & 1]
    return on


def code_currents10(group_currents):
    """Return the ioutp current of every 10-bit code, summed from {group: current}.

    scal and dump stay on ioutn outside a calibration, so they are not needed. Raise
    ValueError on a missing or non-finite group current.
    """
    needed = SEGMENTS + BITS + SUB_CELLS
    missing = [group for group in needed if group not in group_currents]
    if missing:
        raise ValueError(f"no current for group {', '.join(missing)}")
    values = {group: float(group_currents[group]) for group in needed}
    bad = [group for group, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite current for group {', '.join(bad)}")
    return np.array([sum(values[group] for group in steered10(code)) for code in range(CODES10)])
