"""Endpoint INL and DNL."""

import numpy as np

from dash_steer.waveform import read_table

CODES = 256


def read_sweep(path, column="i(vsense_p)"):
    """Return the currents of a .dc code sweep, indexed by code."""
    table = read_table(path, [column])
    scale_name = next(iter(table))
    scale = table[scale_name]

    # check the sweep covers every code once, in order
    if len(scale) != CODES:
        raise ValueError(f"{path}: {len(scale)} points, expected codes 0 to {CODES - 1}")
    offset = np.abs(scale - np.arange(CODES))
    if np.any(offset > 1e-6):
        first = int(np.argmax(offset > 1e-6))
        raise ValueError(f"{path}: point {first} has {scale_name} = {scale[first]:g}, expected {first}")

    return table[column]


def endpoint_inl_dnl(currents):
    """Return (inl, dnl) in LSB against the endpoint line of the same sweep."""
    currents = np.asarray(currents, dtype=float)
    count = len(currents)
    if currents.ndim != 1 or count < 4 or count & (count - 1):
        raise ValueError(f"{count} currents, expected a power of two of at least 4")
    if not np.all(np.isfinite(currents)):
        raise ValueError("non-finite current in the sweep")

    lsb = (currents[-1] - currents[0]) / (count - 1)
    if not lsb > 0:
        raise ValueError(f"full scale {currents[-1] - currents[0]:g} is not positive (swapped sign or dead output)")

    inl = (currents - currents[0]) / lsb - np.arange(count)
    inl[-1] = 0.0
    dnl = np.diff(currents) / lsb - 1
    return inl, dnl


def worst(values):
    """Return (index, value) of the largest magnitude, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("worst of an empty or non-finite array")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])
