"""Settling time."""

import numpy as np


def settling_time(time, signal, target, band, start):
    """Return the time from start after which signal stays within target +- band.

    The entry instant is interpolated between the last sample outside the band
    and the first one inside. A record that ends outside the band raises
    ValueError.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)

    # check the record
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError("time and signal must be 1-D arrays of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("non-finite value in the record")
    if not all(np.isfinite([target, band, start])):
        raise ValueError("non-finite target, band or start")
    if not band > 0:
        raise ValueError(f"band {band:g} is not positive")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")

    after = time >= start
    if np.count_nonzero(after) < 2:
        raise ValueError(f"fewer than 2 samples after {start:g}")
    time = time[after]
    signal = signal[after]

    # find the last entry into the band
    outside = np.abs(signal - target) > band
    if outside[-1]:
        raise ValueError(f"never settles: ends at {signal[-1]:g}, outside {target:g} +- {band:g}")
    if not np.any(outside):
        return 0.0
    last = int(np.flatnonzero(outside)[-1])

    edge = target + band if signal[last] > target else target - band
    fraction = (edge - signal[last]) / (signal[last + 1] - signal[last])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)
