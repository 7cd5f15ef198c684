"""Output figures of a wake-up record."""

import numpy as np

RELEASE_EXCLUSION_S = 5e-9

# The error at release is read this long before the lines cross half their swing,
# where no switch has moved, since at the crossing itself the kick of the first
# lines to move already shows and the reading follows the time step.
RELEASE_LEAD_S = 1e-9


def line_release(time, line, start, threshold):
    """Return the first instant after start at which line rises through threshold."""
    time = np.asarray(time, dtype=float)
    line = np.asarray(line, dtype=float)
    after = np.flatnonzero((time >= start) & (line > threshold))
    if len(after) == 0:
        raise ValueError(f"the line never rises through {threshold:g} V after {start:g} s")
    index = int(after[0])
    if index == 0 or time[index - 1] < start:
        raise ValueError(f"the line is already above {threshold:g} V at {start:g} s")
    fraction = (threshold - line[index - 1]) / (line[index] - line[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def release_figures(time, total, lowest, start, release, settled, exclusion=RELEASE_EXCLUSION_S):
    """Return the overshoot of the output sum in %, the lowest output in V and the sum's error at release in %.

    Every sample from start is counted except those within exclusion after the
    lines are released. The error at release is the sum RELEASE_LEAD_S before
    the lines move, against its settled value.
    """
    time = np.asarray(time, dtype=float)
    total = np.asarray(total, dtype=float)
    lowest = np.asarray(lowest, dtype=float)
    if time.ndim != 1 or time.shape != total.shape or time.shape != lowest.shape:
        raise ValueError("time, sum and output voltage must be 1-D arrays of one length")
    if not (np.all(np.isfinite(total)) and np.all(np.isfinite(lowest))):
        raise ValueError("non-finite value in the record")
    if not settled > 0:
        raise ValueError(f"settled output sum {settled:g} A is not positive")
    if not start < release - RELEASE_LEAD_S < release < time[-1] - exclusion:
        raise ValueError(f"release at {release:g} s lies outside the record after {start:g} s")

    counted = (time >= start) & ~((time > release) & (time < release + exclusion))
    overshoot = (total[counted].max() / settled - 1) * 100
    floor = float(lowest[counted].min())
    before = float(np.interp(release - RELEASE_LEAD_S, time, total))
    error = abs(before / settled - 1) * 100
    return float(overshoot), floor, float(error)
