"""Largest voltage across any two terminals of the lv devices."""

from pathlib import Path

import numpy as np

from dash_steer.waveform import read_table

GROUND_NETS = ("0", "vssa", "gnd")


def read_devices(path):
    """Return [(device, [drain, gate, source, bulk])] from a device table."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    devices = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) != 5:
            raise ValueError(f"{path}:{number}: {len(words)} fields, expected a device and its 4 nets")
        devices.append((words[0], words[1:]))
    if not devices:
        raise ValueError(f"{path}: no device")
    return devices


def held(time, values, hold):
    """Return the level that values stay at or above for hold seconds, at each sample.

    The waveform is taken as linear between samples, on a grid of a tenth of hold.
    """
    if hold <= 0:
        return np.asarray(values, dtype=float)
    grid = np.arange(time[0], time[-1] + hold / 20, hold / 10)
    level = np.interp(grid, time, values)
    span = 10
    if len(level) <= span:
        raise ValueError(f"record of {time[-1] - time[0]:g} s is shorter than the hold of {hold:g} s")
    windows = np.lib.stride_tricks.sliding_window_view(level, span + 1)
    return np.interp(time, grid[:len(windows)], windows.min(axis=1))


def worst_stress(time, voltages, devices, start=0.0, hold=0.0):
    """Return (volts, device, time) of the largest voltage across two terminals of one device.

    voltages maps each net to its waveform; ground nets read 0 V. Only samples from
    start on count, and a level counts once it has held for hold seconds. Raise
    ValueError on a net with no waveform or no sample.
    """
    if not devices:
        raise ValueError("no device to judge")
    time = np.asarray(time, dtype=float)
    keep = time >= start
    if not np.any(keep):
        raise ValueError(f"no sample from {start:g} s on")
    worst = (-1.0, None, None)
    for device, nets in devices:
        missing = [net for net in nets if net not in GROUND_NETS and net not in voltages]
        if missing:
            raise ValueError(f"no waveform for net {missing[0]} of {device}")
        levels = np.array([np.zeros_like(time) if net in GROUND_NETS else np.asarray(voltages[net], dtype=float)
                           for net in nets])[:, keep]
        if not np.all(np.isfinite(levels)):
            raise ValueError(f"non-finite voltage on a net of {device}")
        spread = held(time[keep], levels.max(axis=0) - levels.min(axis=0), hold)
        index = int(np.argmax(spread))
        if spread[index] > worst[0]:
            worst = (float(spread[index]), device, float(time[keep][index]))
    return worst


def read_stress(path, devices):
    """Return (time, {net: waveform}) of the nets that the devices use."""
    nets = sorted({net for _, names in devices for net in names if net not in GROUND_NETS})
    table = read_table(path, [f"v({net})" for net in nets])
    if "time" not in table:
        raise ValueError(f"{path}: scale is not time")
    return table["time"], {net: table[f"v({net})"] for net in nets}
