"""Major-carry glitch impulse.

The glitch is measured on the differential output v(ioutn) - v(ioutp). Each
output sits at the load supply less 400 ohm times the current that it sinks, so
the difference rises with the code, by two LSB currents times the load (about
8 mV at typical) from code 127 to 128.

Each code change is marked by the instant at which the entering segment's line
crosses half of its swing. The settled level before a change is the mean of the
differential output over LEVEL_S ending GUARD_S before its mark, and the settled
level after it is the mean over LEVEL_S ending GUARD_S before the next mark.
Both codes are held for the same time, so the last change gets a mark one hold
later for its window.

The impulse is the integral of the differential output less an ideal step
between the two levels, from GUARD_S before the mark to the start of the
after-level window. The ideal step is placed at the first instant in the window
at which the output crosses half-way between the levels in the direction of the
step. A delayed but clean step therefore gives no area, whatever the delay of
the logic and the drivers.

Under this rule a single-pole response of time constant tau leaves
(ln 2 - 1) tau times the step, against the direction of the step. The 400 ohm
and 0.5 pF of the next stage alone give 0.31 x 8 mV x 0.2 ns = 0.49 pV s at
typical and about 0.65 pV s with the slow corner's passives, and the switch and
wiring capacitance on each output add to it. This part stays in the figures.
"""

import math

import numpy as np

GUARD_S = 2e-9
LEVEL_S = 5e-9
MIN_WINDOW_S = 10e-9
LINE_SWING_V = 0.5

# A level that moves by more than DRIFT_V within its own window is refused, since
# 5 uV of level error over a 30 ns window is already 0.15 pV s of area.
DRIFT_V = 5e-6


def _check_record(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if time.ndim != 1 or len(time) < 2 or any(signal.shape != time.shape for signal in signals):
        raise ValueError("time and signals must be 1-D arrays of one length, at least 2 points")
    if not all(np.all(np.isfinite(array)) for array in [time, *signals]):
        raise ValueError("non-finite value in the record")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not strictly increasing")
    return (time, *signals)


def integral(time, signal, begin, end):
    """Return the trapezoidal integral of a sampled signal from begin to end."""
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"interval {begin:g} to {end:g} s lies outside the record "
                         f"{time[0]:g} to {time[-1]:g} s")
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(times, time, signal)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def level(time, signal, end, length=LEVEL_S, drift=DRIFT_V):
    """Return the mean of a signal over length ending at end, after checking it has settled."""
    begin = end - length
    middle = end - length / 2
    first = integral(time, signal, begin, middle) / (length / 2)
    second = integral(time, signal, middle, end) / (length / 2)
    if abs(second - first) > drift:
        raise ValueError(f"level before {end * 1e9:.3f} ns moves by {(second - first) * 1e6:+.1f} uV "
                         f"within {length * 1e9:g} ns, more than {drift * 1e6:g} uV")
    return (first + second) / 2


def crossings(time, signal, threshold):
    """Return the interpolated instants and directions (+1, -1) where a signal crosses threshold."""
    above = signal > threshold
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        before, after = signal[index], signal[index + 1]
        instant = time[index] + (threshold - before) / (after - before) * (time[index + 1] - time[index])
        found.append((float(instant), 1 if after > before else -1))
    return found


def step_impulse(time, signal, begin, end, before, after):
    """Return the glitch of one transition between settled levels before and after.

    The ideal step is placed where the signal first crosses half-way between the
    levels after begin. Returns a dict with the signed area in V s, the step
    instant, the step and the peak excursion outside the band between the levels
    (signed, zero when the signal stays inside it).
    """
    time, signal = _check_record(time, signal)
    if not time[0] <= begin < end <= time[-1]:
        raise ValueError(f"window {begin:g} to {end:g} s lies outside the record {time[0]:g} to {time[-1]:g} s")
    step = after - before
    if step == 0 or not math.isfinite(step):
        raise ValueError(f"no step between the settled levels ({before:g} and {after:g} V)")

    # place the ideal step at the half-way crossing
    middle = (before + after) / 2
    inside = (time > begin) & (time < end)
    times = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(times, time, signal)
    found = [(instant, direction) for instant, direction in crossings(times, values, middle)
             if direction == np.sign(step)]
    if not found:
        raise ValueError(f"the output never crosses half-way ({middle:g} V) between "
                         f"{begin * 1e9:.3f} and {end * 1e9:.3f} ns")
    instant = found[0][0]

    # integrate each side of the ideal step
    area = integral(times, values - before, begin, instant) + integral(times, values - after, instant, end)

    # find the largest excursion outside the settled band
    low, high = min(before, after), max(before, after)
    above = float(np.max(values)) - high
    below = low - float(np.min(values))
    peak = 0.0
    if max(above, below) > 0:
        peak = above if above >= below else -below

    return {"area": area, "instant": instant, "step": step, "before": before, "after": after, "peak": peak}


def major_carry(time, outp, outn, line):
    """Return the glitch of each code change marked by the entering segment's line.

    Expects the line to rise once (code 127 to 128) and fall once (back to 127),
    each with a rising and a falling differential output. Returns a list with
    one dict of step_impulse per change, each with its line mark added.
    """
    time, outp, outn, line = _check_record(time, outp, outn, line)
    differential = outn - outp

    # mark each change on the line
    swing = float(np.max(line) - np.min(line))
    if not swing > LINE_SWING_V:
        raise ValueError(f"the segment line swings by {swing:.3g} V only, so it never switches")
    marks = crossings(time, line, float(np.min(line)) + swing / 2)
    directions = [direction for _, direction in marks]
    if directions != [1, -1]:
        named = " ".join("up" if direction > 0 else "down" for direction in directions[:4])
        raise ValueError(f"segment line crosses half its swing {len(marks)} times ({named}"
                         f"{' ...' if len(marks) > 4 else ''}), expected up once and then down once")

    # place the level and integration windows
    hold = marks[1][0] - marks[0][0]
    if hold - GUARD_S - LEVEL_S < MIN_WINDOW_S:
        raise ValueError(f"code 128 is held for {hold * 1e9:.2f} ns only, too short for a "
                         f"{MIN_WINDOW_S * 1e9:g} ns window and its level")
    if marks[0][0] - GUARD_S - LEVEL_S < time[0]:
        raise ValueError(f"record starts at {time[0] * 1e9:g} ns, after the level window before "
                         f"the change at {marks[0][0] * 1e9:.3f} ns")
    ends = [marks[1][0] - GUARD_S, marks[1][0] + hold - GUARD_S]
    if ends[1] > time[-1]:
        raise ValueError(f"record stops at {time[-1] * 1e9:.3f} ns, before the end of the last level window "
                         f"at {ends[1] * 1e9:.3f} ns, one hold of {hold * 1e9:.2f} ns after the change "
                         f"at {marks[1][0] * 1e9:.3f} ns")

    results = []
    for (mark, direction), end in zip(marks, ends):
        begin = mark - GUARD_S
        stop = end - LEVEL_S
        before = level(time, differential, begin)
        after = level(time, differential, end)

        # check the output moves with the line
        if np.sign(after - before) != direction:
            raise ValueError(f"differential output steps by {(after - before) * 1e3:+.3f} mV where the "
                             f"segment line goes {'up' if direction > 0 else 'down'} at {mark * 1e9:.3f} ns "
                             "(swapped outputs or a wrong code)")
        result = step_impulse(time, differential, begin, stop, before, after)
        result["mark"] = mark
        result["window"] = (begin, stop)
        results.append(result)
    return results


def worst_impulse(areas):
    """Return (index, area) of the larger magnitude, the first one on a tie."""
    areas = [float(area) for area in areas]
    if not areas or not all(math.isfinite(area) for area in areas):
        raise ValueError("no finite glitch area")
    index = max(range(len(areas)), key=lambda number: (abs(areas[number]), -number))
    return index, areas[index]
