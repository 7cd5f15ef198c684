"""10-bit code sums and their INL and DNL."""

import numpy as np

from dash_steer import model
from dash_steer.groups import CODES10, GROUPS10, steered10

STEERING10 = np.array([[group in steered10(code) for group in GROUPS10] for code in range(CODES10)], dtype=float)


def group_vector(per_group):
    """Return the 23 values of {group: value} in GROUPS10 order."""
    missing = [group for group in GROUPS10 if group not in per_group]
    if missing:
        raise ValueError(f"no value for group {', '.join(missing)}")
    values = np.array([float(per_group[group]) for group in GROUPS10])
    bad = [group for group, value in zip(GROUPS10, values) if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite value for group {', '.join(bad)}")
    return values


def code_currents(groups, conductances, load_ohm, load_v, v_op):
    """Return the ioutp current in A of every 10-bit code, shape (..., 1024).

    groups holds the group currents at the operating point, shape (..., 23) in GROUPS10
    order, and conductances their output conductance in S. v_op is the ioutp level at
    which the group currents were taken. scal and dump never reach ioutp.
    """
    return model.code_currents(groups, conductances, load_ohm, load_v, v_op, STEERING10)


def inl_dnl(currents, codes=CODES10):
    """Return (inl, dnl) in LSB of code currents of shape (..., codes), each against its own endpoint line."""
    return model.inl_dnl(currents, codes)


def worst_inl_dnl(currents, codes=CODES10):
    """Return (worst INL, worst DNL) in LSB of each array, signed."""
    return model.worst_inl_dnl(currents, codes)
