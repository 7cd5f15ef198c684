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
