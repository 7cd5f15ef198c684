"""Function error of a code sequence."""

import math

import numpy as np


def window_mean(time, signal, begin, end):
    """Return the time-weighted mean of a sampled signal from begin to end."""
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(times, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - begin))


def settled_levels(time, current, codes, start, period, first_edge, latency, window=(10e-9, 19e-9)):
    """Return the settled current of each applied code.

    Code n is applied at start + n * period. It reaches the lines on the
    rising edge latency - 1 periods after its first rising edge, and its level
    is the mean over window after that edge.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("non-finite value in the record")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")

    levels = []
    for index in range(len(codes)):
        applied = start + index * period

        # find the edge that shows the code
        first = math.floor((applied - first_edge) / period + 1e-6) + 1
        edge = first_edge + (first + latency - 1) * period

        begin, end = edge + window[0], edge + window[1]
        if begin < time[0] or end > time[-1]:
            raise ValueError(
                f"record from {time[0]:g} to {time[-1]:g} s misses the window "
                f"{begin:g} to {end:g} s of code {codes[index]} (number {index})"
            )
        levels.append(window_mean(time, current, begin, end))
    return np.array(levels)


def function_error(levels, codes, reference_fullscale, top=255):
    """Return the worst error in LSB and its details.

    Each level is taken against the line through the same run's codes 0 and
    top, and those two against zero and the reference full scale.
    """
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes)
    if levels.shape != codes.shape:
        raise ValueError(f"{len(levels)} levels for {len(codes)} codes")
    if not (np.all(np.isfinite(levels)) and math.isfinite(reference_fullscale)):
        raise ValueError("non-finite level")
    if not (np.any(codes == 0) and np.any(codes == top)):
        raise ValueError(f"the sequence needs codes 0 and {top}")

    zero = levels[codes == 0].mean()
    fullscale = levels[codes == top].mean()
    lsb = (fullscale - zero) / top
    if not lsb > 0:
        raise ValueError(f"code {top} is not above code 0 ({fullscale:g} against {zero:g}): inverted polarity or dead output")

    errors = (levels - zero) / lsb - codes
    zero_error = zero / lsb
    fullscale_error = (fullscale - reference_fullscale) / lsb
    worst = max(np.max(np.abs(errors)), abs(zero_error), abs(fullscale_error))
    details = {
        "lsb": lsb,
        "errors": errors,
        "zero_error": zero_error,
        "fullscale_error": fullscale_error,
    }
    return float(worst), details
