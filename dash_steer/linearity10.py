"""10-bit code sums and their INL and DNL."""

import numpy as np

from dash_steer.groups import CODES10, GROUPS10, steered10
from dash_steer.model import signed_worst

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
    groups = np.asarray(groups, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if groups.shape[-1] != len(GROUPS10) or conductances.shape[-1] != len(GROUPS10):
        raise ValueError(f"group arrays end in {groups.shape[-1]} and {conductances.shape[-1]}, "
                         f"expected {len(GROUPS10)}")
    if not (np.all(np.isfinite(groups)) and np.all(np.isfinite(conductances))):
        raise ValueError("non-finite group current or conductance")
    if not (np.isfinite([load_v, v_op]).all() and np.isfinite(load_ohm) and load_ohm > 0):
        raise ValueError(f"load of {load_ohm:g} ohm from {load_v:g} V with ioutp at {v_op:g} V, "
                         f"expected finite levels and a positive load")

    # sum the steered groups, I_p = A + G (V_p - V_op)
    steered_current = groups @ STEERING10.T
    steered_conductance = conductances @ STEERING10.T

    # close the load, V_p = V_load - R I_p
    return (steered_current + steered_conductance * (load_v - v_op)) / (1 + steered_conductance * load_ohm)


def inl_dnl(currents, codes=CODES10):
    """Return (inl, dnl) in LSB of code currents of shape (..., codes), each against its own endpoint line."""
    currents = np.asarray(currents, dtype=float)
    count = currents.shape[-1] if currents.ndim else 0
    if codes < 2 or count != codes:
        raise ValueError(f"{count} codes, expected {codes}")
    if not np.all(np.isfinite(currents)):
        raise ValueError("non-finite code current")

    lsb = (currents[..., -1:] - currents[..., :1]) / (codes - 1)
    if not np.all(lsb > 0):
        raise ValueError("full scale is not positive in every array (swapped sign or dead output)")
    inl = (currents - currents[..., :1]) / lsb - np.arange(codes)
    inl[..., -1] = 0.0
    dnl = np.diff(currents, axis=-1) / lsb - 1
    return inl, dnl


def worst_inl_dnl(currents, codes=CODES10):
    """Return (worst INL, worst DNL) in LSB of each array, signed."""
    inl, dnl = inl_dnl(currents, codes)
    return signed_worst(inl), signed_worst(dnl)
