"""Output current of every code from the group currents."""

import numpy as np

SEGMENTS = [f"t{k}" for k in range(15)]
BITS = ["b0", "b1", "b2", "b3"]
GROUPS = SEGMENTS + BITS + ["dump"]
CODES = 256


def steered(code, sub_bits=0):
    """Return the groups steered to ioutp at a code with sub_bits sub-LSB bits (0 or 2)."""
    count = CODES << sub_bits
    if not 0 <= code < count:
        raise ValueError(f"code {code} is outside 0 to {count - 1}")
    upper = code >> (4 + sub_bits)
    on = [f"t{k}" for k in range(15) if upper > k]
    on += [f"b{bit}" for bit in range(4) if (code >> (bit + sub_bits)) & 1]
    on += [f"s{bit}" for bit in range(sub_bits) if (code >> bit) & 1]
    return on


def summed(group_currents, needed, steering, count):
    """Return the ioutp current of every code from {group: current}, checking the needed groups."""
    missing = [group for group in needed if group not in group_currents]
    if missing:
        raise ValueError(f"no current for group {', '.join(missing)}")
    values = {group: float(group_currents[group]) for group in needed}
    bad = [group for group, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite current for group {', '.join(bad)}")
    return np.array([sum(values[group] for group in steering(code)) for code in range(count)])


def code_currents(group_currents):
    """Return the ioutp current of every code, summed from {group: current}.

    The dump unit is steered to ioutn at every code, so it is not needed. Raise
    ValueError on a missing or non-finite group current.
    """
    return summed(group_currents, SEGMENTS + BITS, steered, CODES)


# 10-bit mode
SUB_CELLS = ["s0", "s1"]
GROUPS10 = SEGMENTS + BITS + SUB_CELLS + ["scal", "dump"]
CODES10 = 1024


def steered10(code):
    """Return the groups steered to ioutp at a 10-bit code."""
    return steered(code, sub_bits=2)


def code_currents10(group_currents):
    """Return the ioutp current of every 10-bit code, summed from {group: current}.

    scal and dump stay on ioutn outside a calibration, so they are not needed. Raise
    ValueError on a missing or non-finite group current.
    """
    return summed(group_currents, SEGMENTS + BITS + SUB_CELLS, steered10, CODES10)
