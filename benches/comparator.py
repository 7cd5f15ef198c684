#!/usr/bin/env python3
# Calibration comparator bench

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer import waveform  # noqa: E402
from dash_steer.decks import bench_environment, definitions, run_deck, write_spiceinit  # noqa: E402
from dash_steer.linearity import check_log  # noqa: E402

CELL = "comparator"
LOAD_CELL = "sg13g2_inv_1"
STANDARD_CELLS = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
OPTIONS = "method=gear reltol=1e-4"

COMMON_UA = (40, 160)
CHOPS = ("low", "high")

# out flips within one step of the sweep, so a trip is known to 0.005 uA
SWEEP_UA = 4.0
SWEEP_STEP_UA = 0.01
BUS_STEP_UA = 10
BUS_DROP_V = 0.5

# A decision starts from the state the largest search step leaves and ends just
# beyond the trip. Each state before a step is held long enough to settle.
STEP_UA = 8.0
BEYOND_UA = 0.1
HOLD_S = 0.8e-6
WINDOW_S = 0.5e-6
EDGE_S = 100e-12
RAMP_S = 10e-9
BAND = 0.1

# Noise is taken 1 uA off the trip, so the stages after sense rest at a rail, and
# from 1 kHz, below the rate of a whole calibration.
NOISE_OFFSET_UA = 1.0
NOISE_LOW_HZ = 1e3
NOISE_HIGH_HZ = 1e9
NOISE_POINTS = 20
NOISE_NODES = ("xdut.sense", "xdut.mref")

# Outside a calibration every calibration switch is open and its group's common
# node sits near 1.6 V. With enable low many nodes are held by leakage alone, which
# at -40 C leaves the operating point without a solution and a transient without an
# end to its drift, so the idle run puts 1 TOhm from every node to ground. That adds
# at most 3.6 pA a node, about 0.5 nA in all, which is nearly all of the idle current
# at typical.
GROUP_NODE_V = 1.6
IDLE_SHUNT = "1e12"
IDLE_STOP_S = 1e-6
IDLE_WINDOW_S = 0.5e-6


def common_lines(header, netlist, cells):
    """Return the deck lines shared by every run: supplies, inputs, the block and its load."""
    lines = ["* comparator bench", f".include {header}", f".include {netlist}"]
    if cells is not None:
        lines.append(f".include {cells}")
    return lines + [
        f".options {OPTIONS}",
        "",
        "* supplies, the load cell on its own so that the block's current stands alone",
        "vdda vdda 0 {vdd}",
        "vssa vssa 0 0",
        "vddd vddd 0 {vddd}",
        "vssd vssd 0 0",
        "vddd_load vddd_load 0 {vddd}",
        "",
        "* chop and enable through 1 kOhm, chop set by chop_select",
        "bchop chop_drive 0 v=v(chop_select)*v(vddd)",
        "rchop chop_drive chop 1k",
        "renable enable_drive enable 1k",
        "",
        f"xdut bus_a bus_b chop enable out vdda vssa vddd vssd {CELL}",
        f"xload load out vddd_load vssd {LOAD_CELL}",
    ]


def sink_lines():
    """Return the bus sinks: a group seen through its calibration switch on each bus.

    The currents are v(common) + v(difference) on bus_a and v(common) on bus_b, in uA.
    """
    return [
        "",
        "* bus sinks",
        "* The 5 MOhm returns to vdda - 0.5 V, the level of ioutp at mid-scale, where",
        "* each group's current is defined.",
        "vcascode cascode 0 {vdd - 0.5}",
        "bsink_a bus_a vssa i=1e-6*(v(common)+v(difference))",
        "bsink_b bus_b vssa i=1e-6*v(common)",
        "rsink_a bus_a cascode 5meg",
        "rsink_b bus_b cascode 5meg",
        "xcsink_a bus_a vssa cap_cmim w=3.65u l=3.65u",
        "xcsink_b bus_b vssa cap_cmim w=3.65u l=3.65u",
    ]


def sweep_deck(common):
    """Return the deck of the trip sweeps and the bus levels, one file for each."""
    lines = common + sink_lines() + [
        "vcommon common 0 40",
        "vdifference difference 0 0",
        "vchop_select chop_select 0 0",
        "venable enable_drive 0 {vddd}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    steps = int(round(2 * SWEEP_UA / SWEEP_STEP_UA))
    for chop in CHOPS:
        lines.append(f"alter vchop_select dc={CHOPS.index(chop)}")
        for common_ua in COMMON_UA:
            lines += [f"alter vcommon dc={common_ua}",
                      f"dc vdifference {-SWEEP_UA:g} {SWEEP_UA:g} {2 * SWEEP_UA / steps:g}",
                      f"wrdata {trip_file(common_ua, chop)} v(difference) v(out) v(vddd)"]
        lines += ["alter vdifference dc=0",
                  f"dc vcommon {COMMON_UA[0]} {COMMON_UA[1]} {BUS_STEP_UA}",
                  f"wrdata {bus_file(chop)} v(common) v(bus_a) v(bus_b) v(vdda)",
                  "alter vcommon dc=40"]
    return "\n".join(lines + [".endc", ".end", ""]), steps + 1


def trip_file(common_ua, chop):
    return f"trip_{common_ua}_{chop}.txt"


def bus_file(chop):
    return f"bus_{chop}.txt"


def noise_deck(common, trips):
    """Return the deck of the noise runs at 1 uA either side of the chop-low trips."""
    lines = common + sink_lines() + [
        "vcommon common 0 40",
        "vdifference difference 0 0",
        "vchop_select chop_select 0 0",
        "venable enable_drive 0 {vddd}",
        "inoise_in bus_a vssa dc 0 ac 1",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    output = f"v({NOISE_NODES[0]}, {NOISE_NODES[1]})"
    run = 0
    for common_ua in COMMON_UA:
        for side in (1, -1):
            run += 1
            difference = trips[(common_ua, "low")] + side * NOISE_OFFSET_UA
            lines += [f"alter vcommon dc={common_ua}",
                      f"alter vdifference dc={difference:.6f}",
                      f"noise {output} inoise_in dec {NOISE_POINTS} {NOISE_LOW_HZ:g} {NOISE_HIGH_HZ:g}",
                      f"setplot noise{2 * run - 1}",
                      f"wrdata {noise_file(common_ua, side)} onoise_spectrum inoise_spectrum"]
    decades = np.log10(NOISE_HIGH_HZ / NOISE_LOW_HZ)
    return "\n".join(lines + [".endc", ".end", ""]), int(round(decades * NOISE_POINTS)) + 1


def noise_file(common_ua, side):
    return f"noise_{common_ua}_{'above' if side > 0 else 'below'}.txt"


def decision_schedule(trips):
    """Return the stimulus breakpoints and the decisions of the transient run.

    Each case (common current, chop) holds the difference 8 uA on one side of its
    trip, steps to 0.1 uA beyond the trip, then does the same from the other side.
    Returns (common, difference, select, decisions, stop time), the first three as
    lists of (time, value) and each decision as (case, step time, rising difference).
    """
    common = [(0.0, COMMON_UA[0])]
    difference = [(0.0, trips[(COMMON_UA[0], CHOPS[0])] - STEP_UA)]
    select = [(0.0, 0)]
    decisions = []
    start = 0.0
    for chop in CHOPS:
        for common_ua in COMMON_UA:
            trip = trips[(common_ua, chop)]
            if start > 0:
                common += [(start, common[-1][1]), (start + RAMP_S, common_ua)]
                difference += [(start, difference[-1][1]), (start + RAMP_S, trip - STEP_UA)]
                select += [(start, select[-1][1]), (start + EDGE_S, CHOPS.index(chop))]
            step = start + HOLD_S
            difference += [(step, trip - STEP_UA), (step + EDGE_S, trip + BEYOND_UA)]
            decisions.append(((common_ua, chop), step, True))
            step += WINDOW_S
            difference += [(step, trip + BEYOND_UA), (step + EDGE_S, trip + STEP_UA)]
            step += HOLD_S
            difference += [(step, trip + STEP_UA), (step + EDGE_S, trip - BEYOND_UA)]
            decisions.append(((common_ua, chop), step, False))
            start = step + WINDOW_S
    return common, difference, select, decisions, start


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def transient_deck(common, trips):
    """Return the transient deck and its decisions."""
    levels, difference, select, decisions, stop = decision_schedule(trips)
    lines = common + sink_lines() + [
        f"vcommon common 0 {pwl(levels)}",
        f"vdifference difference 0 {pwl(difference)}",
        f"vchop_select chop_select 0 {pwl(select)}",
        "venable enable_drive 0 {vddd}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(out) v(vddd) v(difference)",
        f"tran 0.2n {stop:.6e} 0 1n",
        "wrdata decisions.txt v(out) v(vddd) v(difference)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), decisions


def idle_deck(common):
    """Return the deck of the idle run: enable low and both calibration switches open."""
    lines = common + [
        "",
        "* open calibration switches to the groups' common nodes",
        f"vgroup group 0 {GROUP_NODE_V:g}",
        "xswitch_a bus_a vssa group vssa sg13_hv_nmos w=8u l=0.45u",
        "xswitch_b bus_b vssa group vssa sg13_hv_nmos w=8u l=0.45u",
        "xcsink_a bus_a vssa cap_cmim w=3.65u l=3.65u",
        "xcsink_b bus_b vssa cap_cmim w=3.65u l=3.65u",
        "vchop_select chop_select 0 0",
        "venable enable_drive 0 0",
        f".options rshunt={IDLE_SHUNT}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran 1n {IDLE_STOP_S:g}",
        "let vdda_current = -i(vdda)",
        "let vddd_current = -i(vddd)",
        "wrdata idle.txt vdda_current vddd_current v(out) v(vddd)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def trip_point(difference, out, rail, rising):
    """Return the difference in uA where out crosses half the rail.

    out must start and end within 10 % of the rails, low then high when rising,
    and cross half the rail exactly once. Raise ValueError otherwise.
    """
    difference = np.asarray(difference, dtype=float)
    out = np.asarray(out, dtype=float)
    if difference.ndim != 1 or difference.shape != out.shape or len(difference) < 2:
        raise ValueError("difference and out must be one-dimensional, of one length, at least two points")
    if not np.all(np.diff(difference) > 0):
        raise ValueError("the difference must rise through the sweep")
    if not rail > 0:
        raise ValueError(f"rail {rail:g} V is not positive")

    # check the ends
    first, last = (0.0, rail) if rising else (rail, 0.0)
    if abs(out[0] - first) > BAND * rail or abs(out[-1] - last) > BAND * rail:
        raise ValueError(f"out runs from {out[0]:.3f} V to {out[-1]:.3f} V, expected {first:.3f} V to "
                         f"{last:.3f} V, so the trip is not within {difference[0]:g} to {difference[-1]:g} uA")

    # find the one crossing
    above = out > rail / 2
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 1:
        places = ", ".join(f"{difference[k]:.3f}" for k in crossings)
        raise ValueError(f"out crosses half the rail {len(crossings)} times, near {places} uA")
    k = crossings[0]
    share = (rail / 2 - out[k]) / (out[k + 1] - out[k])
    return difference[k] + share * (difference[k + 1] - difference[k])


def decision_time(time, out, rail, step, window, high):
    """Return the time from step until out last enters its final logic level.

    out must sit at the other level just before the step and at the expected
    one (high or low, within 10 % of the rail) at the end of the window.
    Raise ValueError otherwise.
    """
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if time.ndim != 1 or time.shape != out.shape:
        raise ValueError("time and out must be one-dimensional and of one length")
    if not (time[0] < step and time[-1] >= step + window):
        raise ValueError(f"the record from {time[0]:g} to {time[-1]:g} s does not hold the window "
                         f"{step:g} to {step + window:g} s")
    before = np.interp(step, time, out)
    final, start = (rail, 0.0) if high else (0.0, rail)
    if abs(before - start) > BAND * rail:
        raise ValueError(f"out is {before:.3f} V just before the step at {step:g} s, expected {start:.3f} V")

    inside = (time >= step) & (time <= step + window)
    span_time, span_out = time[inside], out[inside]
    if abs(span_out[-1] - final) > BAND * rail:
        raise ValueError(f"out is {span_out[-1]:.3f} V {window * 1e9:g} ns after the step at {step:g} s, "
                         f"expected {final:.3f} V")
    outside = np.flatnonzero(np.abs(span_out - final) > BAND * rail)
    if len(outside) == 0:
        return 0.0

    # interpolate the last entry into the band
    k = outside[-1]
    edge = final - BAND * rail if high else final + BAND * rail
    share = (edge - span_out[k]) / (span_out[k + 1] - span_out[k])
    return span_time[k] + share * (span_time[k + 1] - span_time[k]) - step


def noise_figures(frequency, output, inputs, low):
    """Return (rms input current in A, noise bandwidth in Hz) of a .noise sweep.

    The output noise is integrated from low to the last frequency and referred to
    the input by the gain at low, so it counts over the decision node's own bandwidth.
    """
    frequency = np.asarray(frequency, dtype=float)
    output = np.asarray(output, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    if not (frequency.ndim == 1 and frequency.shape == output.shape == inputs.shape and len(frequency) > 2):
        raise ValueError("frequency and both spectra must be one-dimensional, of one length, over two points")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise ValueError("frequencies must be positive and rising")
    if not (np.all(output > 0) and np.all(inputs > 0)):
        raise ValueError("a noise spectrum is zero or negative")
    if not frequency[0] <= low < frequency[-1]:
        raise ValueError(f"{low:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")

    # integrate from low
    kept = frequency >= low
    gain = np.interp(low, frequency, output / inputs)
    power = np.trapezoid(output[kept] ** 2, frequency[kept])
    bandwidth = np.trapezoid((output[kept] / inputs[kept]) ** 2, frequency[kept]) / gain ** 2
    return np.sqrt(power) / gain, bandwidth


def bus_shift(vdda, bus_a, bus_b):
    """Return the largest distance in V of either bus from vdda less 0.5 V."""
    vdda, bus_a, bus_b = (np.asarray(values, dtype=float) for values in (vdda, bus_a, bus_b))
    if not (vdda.shape == bus_a.shape == bus_b.shape and vdda.size > 0):
        raise ValueError("vdda and both buses must hold the same number of points")
    target = vdda - BUS_DROP_V
    return float(max(np.max(np.abs(bus_a - target)), np.max(np.abs(bus_b - target))))


def idle_current(time, analog, digital, start, stop):
    """Return the sum of the magnitudes of both supply currents averaged from start to stop."""
    time = np.asarray(time, dtype=float)
    if not (time.ndim == 1 and len(time) > 1 and time[0] <= start < stop <= time[-1]):
        raise ValueError(f"the record does not hold the window {start:g} to {stop:g} s")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points from {start:g} to {stop:g} s")
    total = 0.0
    for current in (analog, digital):
        current = np.asarray(current, dtype=float)
        if current.shape != time.shape:
            raise ValueError("each current must hold one value a time point")
        total += abs(np.trapezoid(current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return total


def largest(values):
    """Return (key, value) of the entry with the largest magnitude."""
    if not values:
        raise ValueError("no values to compare")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def standard_cells(netlist):
    """Return the kit's standard-cell netlist, or None when the netlist already holds the load cell."""
    if definitions(netlist, LOAD_CELL):
        return None
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    path = Path(pdk_root) / STANDARD_CELLS
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path


def run(deck_path, text, folder, init_folder):
    """Write and run one deck, and raise ValueError on any solver fault."""
    deck_path.write_text(text)
    started = time.monotonic()
    faults = run_deck(deck_path, folder, init_folder)
    print(f"{deck_path.name} took {time.monotonic() - started:.1f} s", flush=True)
    if faults:
        raise ValueError("; ".join(faults))
    check_log(deck_path.with_suffix(".log"))


def print_trips(trips):
    """Print every trip and the offset, the trip of largest magnitude."""
    for chop in CHOPS:
        for common_ua in COMMON_UA:
            print(f"trip_{common_ua}ua_chop_{chop}_ua = {trips[(common_ua, chop)]:+.4f}")
    (common_ua, chop), offset = largest(trips)
    print(f"The largest trip is at {common_ua} uA with chop {chop}.")
    print(f"offset_ua = {abs(offset):.4f}")


def main():
    # read the environment
    try:
        header, netlist, folder = bench_environment(CELL)
    except ValueError as error:
        print(error)
        return 1
    seed = os.environ.get("SIGNOFF_SEED", "")
    seeded = seed not in ("", "0", "none")
    print(f"comparator bench at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')}, seed {seed or 'none'}"
          f"{', offset only' if seeded else ''}, in {folder}", flush=True)

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
        if not definitions(netlist, CELL):
            raise ValueError(f"{netlist} holds no .subckt {CELL}")
        common = common_lines(header, netlist, standard_cells(netlist))
        init_folder = write_spiceinit(folder / "spiceinit")
        for name in ("decisions.txt", "idle.txt"):
            (folder / name).unlink(missing_ok=True)

        # trips and bus levels
        text, points = sweep_deck(common)
        for chop in CHOPS:
            (folder / bus_file(chop)).unlink(missing_ok=True)
            for common_ua in COMMON_UA:
                (folder / trip_file(common_ua, chop)).unlink(missing_ok=True)
        run(folder / "sweeps.sp", text, folder, init_folder)
        trips = {}
        for chop in CHOPS:
            for common_ua in COMMON_UA:
                table = waveform.read_table(folder / trip_file(common_ua, chop),
                                            ["v(difference)", "v(out)", "v(vddd)"])
                if len(table["v(out)"]) != points:
                    raise ValueError(f"{trip_file(common_ua, chop)}: {len(table['v(out)'])} points, expected {points}")
                trips[(common_ua, chop)] = trip_point(table["v(difference)"], table["v(out)"],
                                                      float(table["v(vddd)"][0]), rising=chop == "low")
                print(f"trip at {common_ua} uA, chop {chop}: {trips[(common_ua, chop)]:+.4f} uA", flush=True)
        shifts = []
        for chop in CHOPS:
            table = waveform.read_table(folder / bus_file(chop), ["v(bus_a)", "v(bus_b)", "v(vdda)"])
            shifts.append(bus_shift(table["v(vdda)"], table["v(bus_a)"], table["v(bus_b)"]))
            drops = np.concatenate([table["v(vdda)"] - table["v(bus_a)"], table["v(vdda)"] - table["v(bus_b)"]])
            print(f"chop {chop}: buses {drops.min():.4f} to {drops.max():.4f} V below vdda "
                  f"from {COMMON_UA[0]} to {COMMON_UA[1]} uA", flush=True)

        # the mismatch samples hold the offset alone
        if seeded:
            print_trips(trips)
            return 0

        # noise either side of the trips
        text, points = noise_deck(common, trips)
        for common_ua in COMMON_UA:
            for side in (1, -1):
                (folder / noise_file(common_ua, side)).unlink(missing_ok=True)
        run(folder / "noise.sp", text, folder, init_folder)
        noises = {}
        for common_ua in COMMON_UA:
            for side in (1, -1):
                table = waveform.read_table(folder / noise_file(common_ua, side),
                                            ["onoise_spectrum", "inoise_spectrum"])
                frequency = next(iter(table.values()))
                if len(frequency) != points:
                    raise ValueError(f"{noise_file(common_ua, side)}: {len(frequency)} frequencies, expected {points}")
                rms, bandwidth = noise_figures(frequency, table["onoise_spectrum"], table["inoise_spectrum"],
                                               NOISE_LOW_HZ)
                noises[(common_ua, side)] = rms
                density = np.interp(1e6, frequency, table["inoise_spectrum"])
                print(f"noise at {common_ua} uA, {side:+d} uA off the trip: {rms * 1e9:.2f} nA rms, "
                      f"bandwidth {bandwidth * 1e-6:.2f} MHz, {density * 1e12:.2f} pA/rtHz at 1 MHz", flush=True)

        # decisions
        text, decisions = transient_deck(common, trips)
        run(folder / "decisions.sp", text, folder, init_folder)
        table = waveform.read_table(folder / "decisions.txt", ["v(out)", "v(vddd)"])
        stamps = next(iter(table.values()))
        rail = float(np.median(table["v(vddd)"]))
        times = {}
        for (common_ua, chop), step, rising in decisions:
            high = rising == (chop == "low")
            spent = decision_time(stamps, table["v(out)"], rail, step, WINDOW_S, high)
            times[(common_ua, chop, rising)] = spent
            print(f"decision at {common_ua} uA, chop {chop}, difference {'rising' if rising else 'falling'}: "
                  f"{spent * 1e9:.1f} ns", flush=True)

        # idle
        run(folder / "idle.sp", idle_deck(common), folder, init_folder)
        table = waveform.read_table(folder / "idle.txt", ["vdda_current", "vddd_current", "v(out)", "v(vddd)"])
        stamps = next(iter(table.values()))
        idle = idle_current(stamps, table["vdda_current"], table["vddd_current"],
                            IDLE_STOP_S - IDLE_WINDOW_S, IDLE_STOP_S)
        if table["v(out)"][-1] > BAND * table["v(vddd)"][-1]:
            raise ValueError(f"out is {table['v(out)'][-1]:.3f} V with enable low, expected low")
    except (OSError, ValueError) as error:
        print(f"comparator bench fails: {error}")
        return 1

    # print the figures
    print("Noise is from .noise at an operating point, since ngspice's devices make no noise "
          "in a transient, so noise_ua is an estimate.")
    print_trips(trips)
    (common_ua, chop, rising), spent = largest(times)
    print(f"The slowest decision is at {common_ua} uA, chop {chop}, difference {'rising' if rising else 'falling'}.")
    print(f"decision_ns = {spent * 1e9:.1f}")
    (common_ua, side), noise = largest(noises)
    print(f"The largest noise is at {common_ua} uA, {side:+d} uA off the trip.")
    print(f"noise_ua = {noise * 1e6:.4f}")
    print(f"idle_ua = {idle * 1e6:.6f}")
    print(f"bus_shift_v = {max(shifts):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
