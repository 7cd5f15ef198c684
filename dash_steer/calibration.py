"""Static calibration search."""

from collections import namedtuple

import numpy as np

from dash_steer.groups import SEGMENTS

# calibration order and references
ORDER = ["b2", "b3"] + SEGMENTS
FIXED = ["b1", "b0", "s1", "s0", "scal"]
REFERENCES = {"b2": FIXED, "b3": ["b2"] + FIXED, **{segment: ["b3", "b2"] + FIXED for segment in SEGMENTS}}

# trim DAC and comparator
TRIM_BITS = 6
TRIM_CODES = 1 << TRIM_BITS
NOMINAL_TRIM = 32
POSITIONS = (0, 1)

Search = namedtuple("Search", "group codes trim saturated current reference")


def trim_current(base, steps, code):
    """Return a group's current at a trim code from its current at code 0 and its bit currents."""
    return base + sum(steps[bit] for bit in range(TRIM_BITS) if (code >> bit) & 1)


def check_inputs(currents, steps):
    """Return ({group: A}, {group: bit currents}) of the measured currents.

    currents holds the current of every calibrated group at the nominal trim and of
    every fixed reference group, and steps the six bit currents of every calibrated
    group, bit 0 first. Raise ValueError on a missing, non-finite or extra value, a
    wrong number of bits or a step that is not positive.
    """
    missing = [group for group in ORDER + FIXED if group not in currents]
    missing += [f"{group} trim bits" for group in ORDER if group not in steps]
    if missing:
        raise ValueError(f"no current for {', '.join(missing)}")
    extra = [group for group in steps if group not in ORDER]
    if extra:
        raise ValueError(f"trim bits given for {', '.join(extra)}, which have no trim")

    # check the group currents
    values = {group: float(currents[group]) for group in ORDER + FIXED}
    bad = [group for group, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"non-finite current for group {', '.join(bad)}")

    # check the trim bits
    bits = {}
    for group in ORDER:
        found = np.asarray(steps[group], dtype=float)
        if found.shape != (TRIM_BITS,):
            raise ValueError(f"{group} has {found.size} trim bit currents, expected {TRIM_BITS}")
        if not (np.all(np.isfinite(found)) and np.all(found > 0)):
            listed = ", ".join(f"{step * 1e6:g}" for step in found)
            raise ValueError(f"{group} trim bits of {listed} uA, expected finite and positive")
        bits[group] = found
    return values, bits


def bases(values, bits):
    """Return {group: A} of every calibrated group at trim code 0."""
    return {group: values[group] - trim_current(0.0, bits[group], NOMINAL_TRIM) for group in ORDER}


def group_larger(difference, offset, position):
    """Return the comparator's decision that the group is larger, from I_group - I_reference in A.

    In position 1 the chopper exchanges the inputs and the logic inverts the decision
    back, so the offset enters with the other sign.
    """
    if position == 0:
        return difference + offset > 0
    if position == 1:
        return difference - offset > 0
    raise ValueError(f"chopper position {position}, expected 0 or 1")


def approximate(base, steps, reference, offset, position):
    """Return (code, saturated) of one successive approximation in one chopper position."""
    code = 0
    larger = None

    # keep each trial bit, MSB first, while the group is not larger
    for bit in reversed(range(TRIM_BITS)):
        trial = code | (1 << bit)
        larger = group_larger(trim_current(base, steps, trial) - reference, offset, position)
        if not larger:
            code = trial

    # A search that ends at code 0 was told "larger" at code 1, and one at 63 "not larger"
    # at 63. Both point past the end of the range, so both are reported as saturated.
    saturated = (code == TRIM_CODES - 1 and not larger) or (code == 0 and larger)
    return code, saturated


def search(currents, steps, offset):
    """Return {group: Search} of every calibrated group, in calibration order.

    offset is the comparator's offset in A, as it enters in chopper position 0. The
    trim is the mean of the two positions' codes, rounded half up.
    """
    values, bits = check_inputs(currents, steps)
    if not np.isfinite(offset):
        raise ValueError(f"comparator offset {offset} is not finite")
    starts = bases(values, bits)
    trimmed = {group: values[group] for group in FIXED}
    results = {}

    # search each group against its reference, which carries the trims found so far
    for group in ORDER:
        reference = sum(trimmed[name] for name in REFERENCES[group])
        codes, saturated = zip(*(approximate(starts[group], bits[group], reference, offset, position)
                                 for position in POSITIONS))
        trim = min(max((codes[0] + codes[1] + 1) // 2, 0), TRIM_CODES - 1)
        trimmed[group] = trim_current(starts[group], bits[group], trim)
        results[group] = Search(group, codes, trim, saturated, trimmed[group], reference)
    return results


def trimmed_currents(currents, steps, trims):
    """Return {group: A} of the measured currents with the trims applied to the calibrated groups.

    Groups of currents outside the calibration are passed through unchanged.
    """
    values, bits = check_inputs(currents, steps)
    missing = [group for group in ORDER if group not in trims]
    if missing:
        raise ValueError(f"no trim for group {', '.join(missing)}")
    wrong = [f"{group} {trims[group]}" for group in ORDER
             if not (trims[group] == int(trims[group]) and 0 <= trims[group] < TRIM_CODES)]
    if wrong:
        raise ValueError(f"trim {', '.join(wrong)}, expected whole codes 0 to {TRIM_CODES - 1}")

    starts = bases(values, bits)
    found = {group: float(value) for group, value in currents.items()}
    found.update({group: trim_current(starts[group], bits[group], int(trims[group])) for group in ORDER})
    return found


def saturated_searches(results):
    """Return [(group, position, code)] of every saturated search."""
    return [(result.group, position, result.codes[position])
            for result in results.values() for position in POSITIONS if result.saturated[position]]


def saturation_summary(results):
    """Return a sentence that names every saturated search."""
    stuck = saturated_searches(results)
    if not stuck:
        return "No search saturated."
    listed = ", ".join(f"{group} in position {position} at code {code}" for group, position, code in stuck)
    count = "1 search" if len(stuck) == 1 else f"{len(stuck)} searches"
    return f"{count} saturated: {listed}."


def print_search(results):
    """Print the codes of every search, its trim and its saturation for the bench's log."""
    print(f"calibration search of {len(results)} groups in both chopper positions", flush=True)
    print("  group  position 0  position 1  trim  saturated")
    for result in results.values():
        flags = [f"position {position}" for position in POSITIONS if result.saturated[position]]
        marked = "both" if len(flags) == len(POSITIONS) else (flags[0] if flags else "no")
        print(f"  {result.group:5s}  {result.codes[0]:10d}  {result.codes[1]:10d}  {result.trim:4d}  {marked}")
    print(saturation_summary(results), flush=True)
