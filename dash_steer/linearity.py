"""Endpoint INL and DNL."""

from pathlib import Path

import numpy as np

from dash_steer.waveform import read_table

CODES = 256

# Code staircase in transient. Every code step kicks vcas by about 0.1 mV. Held for
# 100 ns, a code still drifts by up to 0.0004 LSB over the last 40 ns of its step, and
# the INL and DNL of two samples at typical came out within 0.0001 LSB of those with
# 200 ns steps, at four fifths of the run time.
HOLD_S = 100e-9
EDGE_S = 100e-12
SETTLE_WINDOW_S = 40e-9
SETTLE_LSB = 0.005

# log lines that void a run: errors, and operating points that fell back to
# transient stepping or failed a continuation
FALLBACKS = ("transient op", "step failed", "stepping failed", "timestep too small", "solution failed",
             "no convergence")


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


def read_staircase(path, column="i(vsense_p)", code_column="v(code)", codes=CODES):
    """Return (currents, drift) of a transient code staircase, indexed by code.

    Code k is held from k * HOLD_S to (k + 1) * HOLD_S, and its current is taken at
    the end of its step. drift is the change of that current over the last
    SETTLE_WINDOW_S of the step, in LSB of the staircase. Raise ValueError when the
    record stops early, a step holds the wrong code, or a code has not settled.
    """
    table = read_table(path, [column, code_column])
    scale_name = next(iter(table))
    time = table[scale_name]
    if scale_name != "time":
        raise ValueError(f"{path}: scale is {scale_name}, expected time")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not strictly increasing")

    # check the record reaches the end of the last step
    ends = HOLD_S * (np.arange(codes) + 1)
    if time[0] > 0 or time[-1] < ends[-1] - EDGE_S / 100:
        last = min(int(time[-1] // HOLD_S), codes - 1)
        raise ValueError(f"{path}: record covers {time[0]:g} to {time[-1]:g} s and stops in the step "
                         f"of code {last}, expected 0 to {ends[-1]:g} s")

    # check each step holds its own code up to its end
    for offset in (SETTLE_WINDOW_S, 0.0):
        held = np.interp(ends - offset, time, table[code_column])
        wrong = np.abs(held - np.arange(codes)) > 1e-3
        if np.any(wrong):
            first = int(np.argmax(wrong))
            raise ValueError(f"{path}: code {first} reads {held[first]:g} at "
                             f"{(ends[first] - offset) * 1e9:g} ns, {offset * 1e9:g} ns before the end of its step")

    # take each code at the end of its step and check it has settled
    currents = np.interp(ends, time, table[column])
    lsb = (currents[-1] - currents[0]) / (codes - 1)
    if not lsb > 0:
        raise ValueError(f"{path}: full scale {currents[-1] - currents[0]:g} is not positive")
    drift = (currents - np.interp(ends - SETTLE_WINDOW_S, time, table[column])) / lsb
    moving = np.abs(drift) > SETTLE_LSB
    if np.any(moving):
        first = int(np.argmax(moving))
        raise ValueError(f"{path}: code {first} moves by {drift[first]:+.4f} LSB in the last "
                         f"{SETTLE_WINDOW_S * 1e9:g} ns of its step, more than {SETTLE_LSB} LSB")
    return currents, drift


def solver_faults(log):
    """Return the lines of an ngspice log that void a sweep."""
    faults = []
    for line in log.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("error") or any(text in lowered for text in FALLBACKS):
            faults.append(line.strip())
    return faults


def check_log(path):
    """Raise ValueError when the ngspice log at path is missing or holds a fallback."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    faults = solver_faults(text)
    if faults:
        raise ValueError(f"{path}: " + "; ".join(faults[:5]))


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


def print_figures(currents):
    """Print the endpoint INL and DNL figures of a code record and return (inl, dnl)."""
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
    return inl, dnl
