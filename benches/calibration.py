#!/usr/bin/env python3
# Calibration bench: the engine's search of t0 on transistors against the static search

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer import calibration, waveform  # noqa: E402
from dash_steer.decks import Session, bench_environment, check_inputs, command_deck, write_spiceinit  # noqa: E402
from dash_steer.stress import read_devices, worst_stress  # noqa: E402

DECK = ROOT / "benches" / "calibration.sp"
NODESETS = ROOT / "benches" / "logic_nodeset.inc"
REST_NODESET = ROOT / "benches" / "rest_nodeset.inc"
STIMULUS = ROOT / "benches" / "calibration_stimulus.inc"
DEVICES = ROOT / "benches" / "lv_devices.txt"

# The comparator's offset before chopping, of the size that the comparator bench
# measures, enters the static search in both chopper positions.
COMPARATOR_OFFSET_A = 2e-6

# Engine timing, from the clock edge after cal rises: t0's final trim is written on
# edge 261 when the calibration starts at t0, and the calibration switch of t1
# rises five edges later. The record ends a little after that.
CLOCK_S = 20e-9
MAX_STEP_S = 10e-9
RELEASE_S = 1020e-9
START_S = 1800e-9
STOP_S = 7.16e-6
T0_FINAL_S = START_S + 10e-9 + 260 * CLOCK_S
GROUPS = len(calibration.ORDER)

# The two runs of one deck and seed draw the same mismatch, so the groups without a
# trim carry nearly the same currents in both. The trims stand at code 32 in the first
# run and at 0 in the second, which moves them by far less than this, while another
# draw moves each by about 1 %.
SAME_DRAW = 1e-3
WRITTEN = ("b2", "b3")
SEARCHED = "t0"

# Icarus cannot go back in time. When ngspice rejects a step after d_cosim has moved
# to its end, the shim prints a time reversal and keeps its later time, so the logic
# takes an input that changed within that step up to a step late. A decision reads
# cmp_out 280 ns after the last trial change, so a reversal of up to half a clock
# period changes nothing.
REVERSAL = r"^Error: time reversal \(([-+0-9.eE]+)->([-+0-9.eE]+)\) in Icarus Shim VPI!"
MAX_REVERSAL_S = CLOCK_S / 2

# lv stress, judged as in the stress bench: from 10 ns on, a level held for 1 ns
STRESS_START_S = 10e-9
STRESS_HOLD_S = 1e-9


def group_current(group):
    """Return the device quantity of a group's current on ioutn, where every line rests."""
    if group == "scal":
        return "@n.xdut.xcore.xsscal.xsn.nsg13_hv_nmos[ids]"
    return f"@n.xdut.xcore.xs{group}.xsn.nsg13_hv_nmos[ids]"


def bit_current(group, bit):
    return f"@n.xdut.xcore.xtrim{group}.xi{bit}.nsg13_hv_nmos[ids]"


def force_trims(run, code, vddd):
    """Set every trim line to code through the sources in series with the output cells.

    In an operating point the start source of bit 5 already adds vddd, for code 32.
    """
    def level(bit):
        start = vddd if bit == calibration.TRIM_BITS - 1 else 0
        return (vddd if code >> bit & 1 else 0) - start

    run.command("\n".join(f"alter @v.xdut.vforce_trim_{group}_{bit}[dc] = {level(bit):g}"
                          for group in calibration.ORDER for bit in range(calibration.TRIM_BITS)))


def release_trims(run):
    run.command("\n".join(f"alter @v.xdut.vforce_trim_{group}_{bit}[dc] = 0"
                          for group in calibration.ORDER for bit in range(calibration.TRIM_BITS)))


def static_search(run, vddd):
    """Return the static search on operating points of this draw.

    The result is ({group: Search}, {group: A}), the currents of every group at trim
    code 32.
    """
    groups = calibration.ORDER + calibration.FIXED
    bits = [bit_current(group, bit) for group in calibration.ORDER for bit in range(calibration.TRIM_BITS)]

    # group currents and bit 5 at code 32
    force_trims(run, calibration.NOMINAL_TRIM, vddd)
    run.command("op")
    nominal = run.values([group_current(group) for group in groups] + bits)

    # the other bits at code 31
    force_trims(run, calibration.NOMINAL_TRIM - 1, vddd)
    run.command("op")
    below = run.values(bits)
    release_trims(run)

    currents = {group: nominal[group_current(group)] for group in groups}
    steps = {group: [below[bit_current(group, bit)] for bit in range(calibration.TRIM_BITS - 1)]
             + [nominal[bit_current(group, calibration.TRIM_BITS - 1)]] for group in calibration.ORDER}
    print("group currents on ioutn in uA: " + ", ".join(f"{group} {currents[group] * 1e6:.3f}" for group in groups))
    print(f"comparator offset {COMPARATOR_OFFSET_A * 1e6:g} uA in both chopper positions")
    results = calibration.search(currents, steps, COMPARATOR_OFFSET_A)
    calibration.print_search(results)
    return results, currents


def crossing(time, values, level, after):
    """Return the first time after `after` at which values rise through level."""
    above = values > level
    index = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    index = index[time[index] > after]
    if not index.size:
        raise ValueError(f"no rise through {level:g} V after {after * 1e6:g} us")
    k = index[0]
    return float(np.interp(level, [values[k - 1], values[k]], [time[k - 1], time[k]]))


def held_code(table, group, vddd, start):
    """Return the code that a group's trim lines hold from start to the end of the record.

    A line is high above vddd / 2. Raise ValueError when a line moves after start or
    the record ends before it.
    """
    stamp = table[next(iter(table))]
    judged = stamp >= start
    if not np.any(judged):
        raise ValueError(f"no sample from {start * 1e6:g} us on")
    code = 0
    for bit in range(calibration.TRIM_BITS):
        high = table[f"v(xdut.trim_{group}_{bit})"][judged] > vddd / 2
        if high.min() != high.max():
            raise ValueError(f"trim line {bit} of {group} moves after {start * 1e6:g} us")
        code |= int(high[0]) << bit
    return code


def lv_nets(devices):
    return sorted({net for _, nets in devices for net in nets if net not in ("0", "vssa")})


def watched_lines():
    """Return the nets that the calibration record holds."""
    lines = [f"xdut.trim_{group}_{bit}" for group in (SEARCHED,) + WRITTEN for bit in range(calibration.TRIM_BITS)]
    return ["cal_busy", "xdut.cal_t0", "xdut.cal_t1", "vdda", "xdut.xcore.vcas", "xdut.xcore.vbias"] + lines


def search_first(decks, folder, init_folder, vddd):
    """Return (deck, results, currents) of the static search on the first deck whose
    operating points converge without a fallback."""
    failures = []
    for deck in decks:
        try:
            with Session(deck, folder, init_folder, folder / f"search_{deck.stem}.log") as first:
                return (deck, *static_search(first, vddd))
        except ValueError as error:
            print(f"static search on {deck.name} failed: {error}")
            failures.append(str(error))
    raise ValueError("every operating point failed: " + "; ".join(failures))


def measure(deck, folder, vddd):
    init_folder = write_spiceinit(folder / "spiceinit")

    # static search in a first run of the same seed, for the codes to write
    # The operating points with the trims at code 32 failed on some draws and corners
    # without nodesets and on others with them, so copies of the deck with nodesets of
    # the level shifters, and of those and the logic's lines, stand in where the plain
    # deck fails. Nodesets draw no mismatch.
    plain = deck.read_text()
    decks = [deck]
    for name, includes in (("rest", [REST_NODESET]), ("nodesets", [REST_NODESET, NODESETS])):
        text = plain.replace(f".include {STIMULUS}",
                             "".join(f".include {path}\n" for path in includes) + f".include {STIMULUS}")
        if text == plain:
            raise ValueError(f"{deck} does not include {STIMULUS}")
        decks.append(deck.with_name(f"{deck.stem}_{name}.cir"))
        decks[-1].write_text(text)
    deck, results, currents = search_first(decks, folder, init_folder, vddd)
    print(f"operating points of {deck.name}")
    targets = {group: result.trim for group, result in results.items()}

    # The searched group's current is printed as a figure of its own, so that every
    # sample of a corner shows its own draw even where the codes agree.
    print(f"{SEARCHED}_current_ua = {currents[SEARCHED] * 1e6:.4f}")

    with Session(deck, folder, init_folder, folder / "ngspice.log", tolerated=REVERSAL) as run:
        calibrate(run, folder, vddd, targets)
        reversals = time_reversals(run.kept)
    check_same_draw(folder, {group: currents[group] for group in calibration.FIXED})
    report(folder, vddd, targets, results)
    largest = max(reversals, default=0.0)
    print(f"Icarus reported {len(reversals)} time reversals, the largest {largest * 1e9:.3f} ns")
    if largest > MAX_REVERSAL_S:
        raise ValueError(f"a time reversal of {largest * 1e9:.3f} ns, more than {MAX_REVERSAL_S * 1e9:g} ns")


def time_reversals(lines):
    """Return the size in s of each time reversal that the Icarus shim printed."""
    sizes = []
    for line in lines:
        match = re.search(REVERSAL, line)
        if not match:
            raise ValueError(f"not a time reversal: {line}")
        later, earlier = (float(value) for value in match.groups())
        sizes.append(later - earlier)
    return sizes


def check_same_draw(folder, expected):
    """Raise ValueError unless the transient's operating point carries the first run's currents.

    Every d_cosim output is 0 there, so every group stands on ioutn, and expected holds
    the currents of the groups without a trim from the first run.
    """
    table = waveform.read_table(folder / "groups.txt", [group_current(group) for group in expected])
    worst = max(abs(table[group_current(group)][0] / current - 1) for group, current in expected.items())
    print(f"group currents at the start of the transient against the first run: largest difference "
          f"{worst * 1e6:.3f} ppm")
    if worst > SAME_DRAW:
        raise ValueError(f"the runs differ by {worst * 1e6:.3f} ppm in a group current, so they do not "
                         "share a draw")


def calibrate(run, folder, vddd, targets):
    """Write b2 and b3, run the transient with the calibration of t0, and write its records."""

    # write b2 and b3 through the trim port, and calibrate from t0 on
    run.command("\n".join(f"alter vb{group[1]}_value{bit} dc = {vddd if targets[group] >> bit & 1 else 0}"
                          for group in WRITTEN for bit in range(calibration.TRIM_BITS)))
    nets = lv_nets(read_devices(DEVICES))
    watched = watched_lines()
    for start in range(0, len(nets), 12):
        run.command("save " + " ".join(nets[start:start + 12]))
    run.command("save " + " ".join(watched))
    groups = [group_current(group) for group in calibration.ORDER + calibration.FIXED]
    run.command("save " + " ".join(groups))
    started = time.monotonic()
    run.command(f"set xtrtol=7\ntran 1n {STOP_S * 1e9:g}n 0 {MAX_STEP_S * 1e9:g}n")
    print(f"transient to {STOP_S * 1e6:g} us took {time.monotonic() - started:.1f} s", flush=True)
    run.command("set wr_singlescale\nset wr_vecnames\n"
                "wrdata calibration.txt " + " ".join(f"v({name})" for name in watched) + "\n"
                "wrdata stress.txt " + " ".join(f"v({net})" for net in nets) + "\n"
                "wrdata groups.txt " + " ".join(groups))


def report(folder, vddd, targets, results):
    """Print the engine's code against the static search, the calibration time and the lv stress."""

    # codes held by the engine after t0's final write
    table = waveform.read_table(folder / "calibration.txt", [f"v({name})" for name in watched_lines()])
    moment = next(iter(table))
    stamp = table[moment]
    if stamp[-1] < STOP_S * 0.999:
        raise ValueError(f"record stops at {stamp[-1] * 1e6:g} us, before {STOP_S * 1e6:g} us")

    # check that reset parked the bias before its release
    # d_cosim holds every line at 0 in the operating point, so the macro starts awake.
    vcas_mv = 1e3 * np.interp(RELEASE_S, stamp, table["v(vdda)"] - table["v(xdut.xcore.vcas)"])
    vbias_mv = 1e3 * np.interp(RELEASE_S, stamp, table["v(xdut.xcore.vbias)"])
    print(f"at the release of rst_n, vcas {vcas_mv:.3f} mV below vdda and vbias at {vbias_mv:.3f} mV")
    if not (abs(vcas_mv) < 1 and abs(vbias_mv) < 1):
        raise ValueError("vcas or vbias not parked at the release of rst_n")
    found = {group: held_code(table, group, vddd, T0_FINAL_S + 2 * CLOCK_S) for group in WRITTEN + (SEARCHED,)}
    for group in WRITTEN:
        if found[group] != targets[group]:
            raise ValueError(f"{group} holds code {found[group]} after its write of {targets[group]}")
    print(f"b2 and b3 written through the trim port at codes {targets['b2']} and {targets['b3']}")
    print(f"engine's code of {SEARCHED}: {found[SEARCHED]}, static search's: {targets[SEARCHED]} "
          f"(chopper positions {results[SEARCHED].codes[0]} and {results[SEARCHED].codes[1]})")
    print(f"code_error_steps = {abs(found[SEARCHED] - targets[SEARCHED])}")

    # calibration time of the whole sequence
    # Every group takes the same number of clock periods, and cal_busy falls one clock
    # period before the calibration switch of an eighteenth group would rise.
    busy = crossing(stamp, table["v(cal_busy)"], vddd / 2, START_S)
    first = crossing(stamp, table["v(xdut.cal_t0)"], vddd / 2, busy)
    second = crossing(stamp, table["v(xdut.cal_t1)"], vddd / 2, first)
    period = second - first
    whole = first - busy + GROUPS * period - CLOCK_S
    print(f"cal_busy rises at {busy * 1e6:.4f} us, a group takes {period * 1e6:.4f} us "
          f"({period / CLOCK_S:.2f} clock periods)")
    print(f"calibration_time_us = {whole * 1e6:.3f}")

    # lv stress through reset and the calibration
    devices = read_devices(DEVICES)
    nets = lv_nets(devices)
    voltages = waveform.read_table(folder / "stress.txt", [f"v({net})" for net in nets])
    stress_time = voltages[next(iter(voltages))]
    by_net = {net: voltages[f"v({net})"] for net in nets}
    volts, device, when = worst_stress(stress_time, by_net, devices, STRESS_START_S, STRESS_HOLD_S)
    print(f"lv_stress_v = {volts:.4f}")
    print(f"Largest is {volts:.4f} V across {device} at {when * 1e6:.4f} us.")


def main():
    try:
        header, netlist, folder = bench_environment("calibration", ["SIGNOFF_VDDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        check_inputs(header, netlist, includes=(STIMULUS, NODESETS, REST_NODESET))
    except ValueError as error:
        print(f"calibration bench fails: {error}")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "")
    print(f"calibration bench at corner {corner}, seed {seed or 'none'}, in {folder}", flush=True)

    # Two runs of one deck and seed draw the same mismatch. The first gives the static
    # search its operating points, because d_cosim cannot start the transient after an
    # analysis, and the second repeats them after its transient.
    deck = folder / "calibration.cir"
    deck.write_text(command_deck(DECK, header, netlist, folder))
    try:
        measure(deck, folder, vddd)
    except (OSError, ValueError) as error:
        print(f"calibration bench fails: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
