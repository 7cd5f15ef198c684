"""Static-error model of the DAC."""

import csv
from collections import namedtuple
from pathlib import Path

import numpy as np

from dash_steer.groups import CODES, GROUPS, steered
from dash_steer.metal import scale_to

SIZES = {**{f"t{k}": 16 for k in range(15)}, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "dump": 1}
UNITS = sum(SIZES.values())
COLUMNS = ["group", "current_a", "gm_s", "gmb_s"]
PLACEMENT_COLUMNS = ["row", "col", "group", "source_rise_mv"]
ARRAY_SIZE = 16

# unit device, sg13_hv_nmos
UNIT_WIDTH_UM = 5.0
UNIT_LENGTH_UM = 2.0

# One-sigma mismatch of the hv NMOS, typed from the kit's "ngspice mismatch parameters"
# of the SG13G2 hv MOS devices. The threshold and mobility terms scale with
# 1/sqrt(W L), while the width and length terms are absolute.
VT_MISMATCH_V_UM = 7e-3
MOBILITY_MISMATCH_UM = 5e-3
WIDTH_MISMATCH_UM = 3e-3
LENGTH_MISMATCH_UM = 3e-3

# threshold gradient, edge to edge of the array
GRADIENT_V = 2e-3
CENTRE = 7.5
SPAN = 15.0

# population and yield
POPULATION = 10_000
POPULATION_SEED = 1
DNL_LIMIT_LSB = 0.5
INL_LIMIT_LSB = 1.0

# tone record
SAMPLES = 4096
CYCLES = 83
SAMPLE_RATE_HZ = 50e6
MID_SCALE = 127.5
AMPLITUDE_LSB = 127.5
TONE_HZ = SAMPLE_RATE_HZ * CYCLES / SAMPLES
CHUNK = 1000
YIELD_SHARE = 0.99

Units = namedtuple("Units", "current gm gmb")

# unit and code maps
STARTS = np.cumsum([0] + [SIZES[group] for group in GROUPS[:-1]])
STEERING = np.array([[group in steered(code) for group in GROUPS] for code in range(CODES)], dtype=float)


def read_units(path):
    """Return Units of a unit-current file, each field {group: array of its units}.

    Raise ValueError on a missing file or column, an unreadable or non-positive
    value, an unknown group or a group with the wrong number of units.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    # check the header
    reader = csv.reader(text.splitlines())
    header = [name.strip() for name in next(reader, [])]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in header {','.join(header) or '(empty)'}")
    where = [header.index(name) for name in COLUMNS]

    # read the units
    rows = {group: [] for group in GROUPS}
    for number, fields in enumerate(reader, start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        group = fields[where[0]].strip()
        if group not in rows:
            raise ValueError(f"{path}:{number}: unknown group {group!r}")
        try:
            current, gm, gmb = (float(fields[index]) for index in where[1:])
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot read {','.join(fields)}") from None
        if not (np.isfinite([current, gm, gmb]).all() and current > 0 and gm > 0 and gmb >= 0):
            raise ValueError(f"{path}:{number}: {group} unit has current {current:g} A, gm {gm:g} S and "
                             f"gmb {gmb:g} S, expected finite and positive")
        rows[group].append((current, gm, gmb))

    # check every group is complete
    wrong = [f"{group} has {len(rows[group])}" for group in GROUPS if len(rows[group]) != SIZES[group]]
    if wrong:
        expected = ", ".join(f"{group} {SIZES[group]}" for group in GROUPS)
        raise ValueError(f"{path}: {'; '.join(wrong)} units, expected {expected}")

    tables = {group: np.array(rows[group]) for group in GROUPS}
    return Units(*({group: table[:, column] for group, table in tables.items()} for column in range(3)))


def unit_vector(per_group):
    """Return the 256 unit values of {group: array} in GROUPS order."""
    for group in GROUPS:
        if len(per_group[group]) != SIZES[group]:
            raise ValueError(f"{group} has {len(per_group[group])} values, expected {SIZES[group]}")
    return np.concatenate([np.asarray(per_group[group], dtype=float) for group in GROUPS])


def group_vector(per_group):
    """Return the 20 values of {group: value} in GROUPS order."""
    missing = [group for group in GROUPS if group not in per_group]
    if missing:
        raise ValueError(f"no value for group {', '.join(missing)}")
    values = np.array([float(per_group[group]) for group in GROUPS])
    if not np.all(np.isfinite(values)):
        raise ValueError("non-finite group value")
    return values


def read_placement(path):
    """Return [(row, col, group, source rise in mV at 27 C)] of a placement table."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    missing = [name for name in PLACEMENT_COLUMNS if name not in (reader.fieldnames or [])]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    # read every cell
    cells = []
    for number, record in enumerate(reader, start=2):
        try:
            row, col, rise = int(record["row"]), int(record["col"]), float(record["source_rise_mv"])
        except (TypeError, ValueError):
            raise ValueError(f"{path}:{number}: cannot read row, col and source_rise_mv") from None
        group = record["group"].strip()
        if group not in SIZES or not (0 <= row < ARRAY_SIZE and 0 <= col < ARRAY_SIZE):
            raise ValueError(f"{path}:{number}: {group} at row {row}, col {col} is not a unit of the array")
        if not (np.isfinite(rise) and rise >= 0):
            raise ValueError(f"{path}:{number}: source rise {rise:g} mV is not a finite rise")
        cells.append((row, col, group, rise))

    # check each cell is used once and the group sizes
    if len({(row, col) for row, col, _, _ in cells}) != len(cells):
        raise ValueError(f"{path}: a cell is listed twice")
    counts = {group: sum(1 for cell in cells if cell[2] == group) for group in GROUPS}
    wrong = [f"{group} has {count}" for group, count in counts.items() if count != SIZES[group]]
    if wrong:
        raise ValueError(f"{path}: {'; '.join(wrong)} units")
    return sorted(cells)


def gradient_shifts(cells, axis):
    """Return {group: threshold shifts in V} of a 2 mV gradient along axis "x" (by col) or "y" (by row)."""
    if axis not in ("x", "y"):
        raise ValueError(f"axis {axis!r}, expected x or y")
    shifts = {group: [] for group in GROUPS}
    for row, col, group, _ in cells:
        position = col if axis == "x" else row
        shifts[group].append(GRADIENT_V * (position - CENTRE) / SPAN)
    return {group: np.array(values) for group, values in shifts.items()}


def source_rises(cells, temp_c):
    """Return {group: source rises in V} of the placement table, scaled to temp_c."""
    rises = {group: [] for group in GROUPS}
    for _, _, group, rise_mv in cells:
        rises[group].append(scale_to(rise_mv, temp_c) * 1e-3)
    return {group: np.array(values) for group, values in rises.items()}


def unit_offsets(units, shifts=None, rises=None):
    """Return {group: current change in A of each unit} from threshold shifts and source rises in V.

    Units of one group are in parallel, so the shifts pair with the units in any order.
    """
    offsets = {}
    for group in GROUPS:
        gm, gmb = units.gm[group], units.gmb[group]
        offset = np.zeros(SIZES[group])
        if shifts is not None:
            offset -= gm * np.asarray(shifts[group])
        if rises is not None:
            offset -= (gm + gmb) * np.asarray(rises[group])
        offsets[group] = offset
    return offsets


def group_currents(units, offsets=None):
    """Return the 20 group currents in A, in GROUPS order."""
    currents = unit_vector(units.current)
    if offsets is not None:
        currents = currents + unit_vector(offsets)
    return np.add.reduceat(currents, STARTS)


def unit_sigma(gm_over_i, width_um=UNIT_WIDTH_UM, length_um=UNIT_LENGTH_UM):
    """Return sigma(I)/I of one unit from the kit's mismatch constants and gm/I in 1/V."""
    root_area = np.sqrt(width_um * length_um)
    return float(np.sqrt((gm_over_i * VT_MISMATCH_V_UM / root_area) ** 2
                         + (MOBILITY_MISMATCH_UM / root_area) ** 2
                         + (WIDTH_MISMATCH_UM / width_um) ** 2
                         + (LENGTH_MISMATCH_UM / length_um) ** 2))


def population(units, sigma, count=POPULATION, seed=POPULATION_SEED, offsets=None):
    """Return group currents in A of count arrays, shape (count, 20), each unit spread by sigma(I)/I."""
    currents = unit_vector(units.current)
    offset = 0.0 if offsets is None else unit_vector(offsets)
    draws = np.random.default_rng(seed).standard_normal((count, UNITS))
    return np.add.reduceat(currents * (1 + sigma * draws) + offset, STARTS, axis=1)


def code_currents(groups, conductances, load_ohm, load_v, v_op, steering=STEERING):
    """Return the ioutp current in A of every code, shape (..., codes).

    groups holds the group currents at the operating point, shape (..., groups), and
    conductances their output conductance in S, in the column order of steering, a
    table of codes by groups that marks the groups on ioutp. v_op is the ioutp level at
    which the group currents were taken.
    """
    groups = np.asarray(groups, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    count = steering.shape[1]
    if groups.shape[-1] != count or conductances.shape[-1] != count:
        raise ValueError(f"group arrays end in {groups.shape[-1]} and {conductances.shape[-1]}, "
                         f"expected {count}")
    if not (np.all(np.isfinite(groups)) and np.all(np.isfinite(conductances))):
        raise ValueError("non-finite group current or conductance")
    if not (np.isfinite([load_v, v_op]).all() and np.isfinite(load_ohm) and load_ohm > 0):
        raise ValueError(f"load of {load_ohm:g} ohm from {load_v:g} V with ioutp at {v_op:g} V, "
                         f"expected finite levels and a positive load")

    # sum the steered groups, I_p = A + G (V_p - V_op)
    steered_current = groups @ steering.T
    steered_conductance = conductances @ steering.T

    # close the load, V_p = V_load - R I_p
    return (steered_current + steered_conductance * (load_v - v_op)) / (1 + steered_conductance * load_ohm)


def inl_dnl(currents, codes=CODES):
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


def signed_worst(values):
    """Return the value of largest magnitude along the last axis, keeping its sign."""
    index = np.argmax(np.abs(values), axis=-1)
    return np.take_along_axis(values, index[..., None], axis=-1)[..., 0]


def worst_inl_dnl(currents, codes=CODES):
    """Return (worst INL, worst DNL) in LSB of each array, signed."""
    inl, dnl = inl_dnl(currents, codes)
    return signed_worst(inl), signed_worst(dnl)


def yield_pct(currents):
    """Return the share in percent of arrays with every |DNL| and every |INL| within the limits."""
    inl, dnl = worst_inl_dnl(currents)
    passed = (np.abs(dnl) <= DNL_LIMIT_LSB) & (np.abs(inl) <= INL_LIMIT_LSB)
    return 100.0 * float(np.mean(passed))


def record_codes():
    """Return the codes of the tone record.

    Codes are rounded by floor(x + 0.5), which maps mid-scale + a and mid-scale - a
    to codes that add up to 255, so the record stays symmetric about mid-scale.
    """
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES
    wanted = MID_SCALE + AMPLITUDE_LSB * np.sin(phase)
    return np.clip(np.floor(wanted + 0.5), 0, CODES - 1).astype(int)


def harmonic_bin(order):
    """Return the bin of a harmonic, folded into the first Nyquist zone."""
    position = order * CYCLES % SAMPLES
    return min(position, SAMPLES - position)


def tone_levels(currents, orders=(2, 3)):
    """Return {"sfdr": dBc, "hd2": dBc, ...} of each array playing the tone record.

    SFDR is the fundamental over the largest other bin, DC excluded. Harmonic
    levels are in dB against the fundamental, so they are negative.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.shape[-1] != CODES or not np.all(np.isfinite(currents)):
        raise ValueError(f"expected finite currents of {CODES} codes, found shape {currents.shape}")
    flat = currents.reshape(-1, CODES)
    codes = record_codes()
    levels = {"sfdr": np.empty(len(flat))}
    levels.update({f"hd{order}": np.empty(len(flat)) for order in orders})

    # take the spectrum of a chunk of arrays at a time to bound memory
    for start in range(0, len(flat), CHUNK):
        power = np.abs(np.fft.rfft(flat[start:start + CHUNK, codes], axis=-1)) ** 2
        fundamental = power[:, CYCLES].copy()
        if not np.all(fundamental > 0):
            raise ValueError("an array plays no fundamental")

        # An ideal record can leave a harmonic bin at exactly zero, which reads as -inf dBc.
        with np.errstate(divide="ignore"):
            for order in orders:
                levels[f"hd{order}"][start:start + CHUNK] = 10 * np.log10(power[:, harmonic_bin(order)] / fundamental)
        power[:, [0, CYCLES]] = 0.0
        levels["sfdr"][start:start + CHUNK] = 10 * np.log10(fundamental / power.max(axis=-1))
    return {name: values.reshape(currents.shape[:-1]) for name, values in levels.items()}


def sfdr_at_yield(sfdr, share=YIELD_SHARE):
    """Return the SFDR that at least share of the arrays reach."""
    sfdr = np.asarray(sfdr, dtype=float).ravel()
    if sfdr.size == 0 or not np.all(np.isfinite(sfdr)):
        raise ValueError("SFDR of an empty or non-finite population")
    return float(np.quantile(sfdr, 1 - share, method="lower"))


def agreement_lsb(sweep, model):
    """Return the largest per-code |INL difference| in LSB of a sweep and the model."""
    sweep_inl, _ = inl_dnl(sweep)
    model_inl, _ = inl_dnl(model)
    return float(np.max(np.abs(sweep_inl - model_inl)))
