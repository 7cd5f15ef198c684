#!/usr/bin/env python3
# Linearity bench at 8 and 10 bits

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dash_steer import calibration, linearity10  # noqa: E402
from dash_steer.decks import (GATE_CORE, Session, bench_environment, check_inputs, command_deck,  # noqa: E402
                              write_spiceinit)
from dash_steer.groups import GROUPS10  # noqa: E402
from dash_steer.linearity import CODES, HOLD_S, print_figures, read_staircase, worst  # noqa: E402

DECK = ROOT / "benches" / "linearity.sp"
STIMULUS = ROOT / "benches" / "linearity_stimulus.inc"
CODES10 = 4 * CODES
TOP10 = CODES10 - 1
LOAD_STEP_V = 0.1
NOMINAL_BIT = 5

# The comparator's offset before chopping, of the size that the comparator bench
# measures, enters the search in both chopper positions.
COMPARATOR_OFFSET_A = 2e-6

# Two samples at typical carry the 10-bit staircase that holds the summed figures.
AGREEMENT_CORNER = "typical"
AGREEMENT_SEEDS = ("1", "2")

STEERED = [group for group in GROUPS10 if group not in ("scal", "dump")]
CALIBRATED = calibration.ORDER


def output_current(group):
    """Return the device quantity that carries a group's current to its output."""
    if group == "scal":
        return "@n.xcore.xsscal.xsn.nsg13_hv_nmos[ids]"
    return f"@n.xcore.xs{group}.xsp.nsg13_hv_nmos[ids]"


def bit_current(group, bit):
    return f"@n.xcore.xtrim{group}.xi{bit}.nsg13_hv_nmos[ids]"


def trim_lines(group, code, vddd):
    return "\n".join(f"alter vtrim_{group}_{bit} dc = {vddd if code >> bit & 1 else 0}"
                     for bit in range(calibration.TRIM_BITS))


def operating_point(run, names):
    """Run an operating point and return the ioutp level, the load and the named quantities."""
    run.command("op")
    found = run.values(["v(ioutp)", "i(vsense_p)"] + names)
    return found


def group_figures(run, vdd, extra=(), stepped=True):
    """Return ({group: A}, {group: S}, load ohm, ioutp V, {extra: value}) at code 1023.

    The conductances take a second operating point with the load supply stepped, and
    are None without it.
    """
    names = [output_current(group) for group in STEERED + ["scal"]]
    base = operating_point(run, names + list(extra))
    currents = {group: base[output_current(group)] for group in STEERED + ["scal"]}
    load_ohm = (vdd - base["v(ioutp)"]) / base["i(vsense_p)"]
    values = {name: base[name] for name in extra}
    if not stepped:
        return currents, None, load_ohm, base["v(ioutp)"], values
    run.command(f"alter vload dc = {vdd - LOAD_STEP_V}")
    shifted = operating_point(run, names)
    run.command(f"alter vload dc = {vdd}")

    moved = base["v(ioutp)"] - shifted["v(ioutp)"]
    if not moved > 0.5 * LOAD_STEP_V:
        raise ValueError(f"ioutp moved by {moved:g} V for a {LOAD_STEP_V} V load step")
    conductances = {group: (base[output_current(group)] - shifted[output_current(group)]) / moved
                    for group in STEERED}
    return currents, conductances, load_ohm, base["v(ioutp)"], values


def summed_figures(currents, conductances, load_ohm, vdd, v_op, label):
    """Print the 10-bit INL and DNL of group currents summed code by code with the load closed."""
    values = {**currents, "dump": 0.0}
    slopes = {**conductances, "scal": 0.0, "dump": 0.0}
    codes = linearity10.code_currents(linearity10.group_vector(values), linearity10.group_vector(slopes),
                                      load_ohm, vdd, v_op)
    inl, dnl = linearity10.inl_dnl(codes)
    inl_index, inl_value = worst(inl)
    dnl_index, dnl_value = worst(dnl)
    print(f"{label}: worst DNL {dnl_value:+.4f} LSB10 from code {dnl_index} to {dnl_index + 1}, "
          f"worst INL {inl_value:+.4f} LSB10 at code {inl_index}")
    return inl, dnl


def measure(run, folder, vdd, vddd, agreement):
    # 8-bit staircase with every trim at code 32
    started = time.monotonic()
    run.command("save vsense_p#branch vsense_n#branch code code10 ioutp")
    run.command(f"tran 1n {CODES * HOLD_S * 1e6:g}u 0 50n")
    run.command("set wr_singlescale\nset wr_vecnames\nwrdata staircase.txt i(vsense_p) i(vsense_n) v(code)")
    print(f"8-bit staircase took {time.monotonic() - started:.1f} s", flush=True)
    currents, drift = read_staircase(folder / "staircase.txt")
    index, value = worst(drift)
    print(f"largest drift at the end of a step {value:+.5f} LSB, at code {index}")
    print_figures(currents)

    # group currents and conductances at code 1023, trims at code 32, with bit 5 of every trim
    run.command("alter vsel dc = 1\nalter vcode10 dc = 1023")
    names = [bit_current(group, bit) for group in CALIBRATED for bit in range(calibration.TRIM_BITS)]
    untrimmed, _, load_ohm, v_op, nominal = group_figures(run, vdd, names, stepped=False)
    print(f"load {load_ohm:.2f} ohm, ioutp at {v_op:.4f} V at code {TOP10}")

    # the other trim bits at code 31
    run.command("\n".join(trim_lines(group, calibration.NOMINAL_TRIM - 1, vddd) for group in CALIBRATED))
    below = operating_point(run, names)
    steps = {group: [below[bit_current(group, bit)] for bit in range(NOMINAL_BIT)]
             + [nominal[bit_current(group, NOMINAL_BIT)]] for group in CALIBRATED}
    run.command("\n".join(trim_lines(group, calibration.NOMINAL_TRIM, vddd) for group in CALIBRATED))
    print("trim bit currents in uA, bit 0 first")
    for group in CALIBRATED:
        print(f"  {group:4s} " + " ".join(f"{step * 1e6:7.4f}" for step in steps[group]))

    # static search on this draw
    print(f"comparator offset {COMPARATOR_OFFSET_A * 1e6:g} uA in both chopper positions")
    results = calibration.search({group: untrimmed[group] for group in CALIBRATED + calibration.FIXED}, steps,
                                 COMPARATOR_OFFSET_A)
    calibration.print_search(results)
    print(f"saturated_searches = {len(calibration.saturated_searches(results))}")

    # apply the trims and measure again
    run.command("\n".join(trim_lines(group, results[group].trim, vddd) for group in CALIBRATED))
    trimmed, trimmed_slopes, trimmed_load, trimmed_v, _ = group_figures(run, vdd)
    predicted = calibration.trimmed_currents({group: untrimmed[group] for group in CALIBRATED + calibration.FIXED},
                                             steps, {group: results[group].trim for group in CALIBRATED})
    miss = max(abs(trimmed[group] - predicted[group]) for group in CALIBRATED)
    print(f"trimmed group currents against the search's prediction: largest difference {miss * 1e9:.2f} nA")

    # 10-bit figures from the group currents summed code by code
    # The trims move the output conductances by far less than they move the currents, so
    # the untrimmed record takes the trimmed conductances and saves an operating point.
    summed_figures(untrimmed, trimmed_slopes, load_ohm, vdd, v_op, "untrimmed, for the record")
    inl, dnl = summed_figures(trimmed, trimmed_slopes, trimmed_load, vdd, trimmed_v, "trimmed")
    print(f"dnl10_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl10_lsb = {np.max(np.abs(inl)):.4f}")

    # 10-bit staircase with the trims applied, against the summed figures
    if agreement:
        started = time.monotonic()
        run.command(f"tran 1n {CODES10 * HOLD_S * 1e6:g}u 0 50n")
        run.command("wrdata staircase10.txt i(vsense_p) v(code10)")
        print(f"10-bit staircase took {time.monotonic() - started:.1f} s", flush=True)
        swept, _ = read_staircase(folder / "staircase10.txt", code_column="v(code10)", codes=CODES10)
        swept_inl, _ = linearity10.inl_dnl(swept)
        index, difference = worst(swept_inl - inl)
        print(f"staircase INL {np.max(np.abs(swept_inl)):.4f} LSB10 against summed {np.max(np.abs(inl)):.4f}")
        print(f"agreement10_lsb = {abs(difference):.4f}")
        print(f"Largest difference {difference:+.4f} LSB10 at code {index}.")


def main():
    try:
        header, netlist, folder = bench_environment("linearity", ["SIGNOFF_VDD", "SIGNOFF_VDDD"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        check_inputs(header, netlist, includes=(GATE_CORE, STIMULUS))
    except ValueError as error:
        print(f"linearity bench fails: {error}")
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    seed = os.environ.get("SIGNOFF_SEED", "")
    agreement = corner == AGREEMENT_CORNER and seed in AGREEMENT_SEEDS
    print(f"linearity bench at corner {corner}, seed {seed or 'none'}, "
          f"{'with' if agreement else 'without'} the 10-bit staircase, in {folder}", flush=True)

    deck = folder / "linearity.cir"
    deck.write_text(command_deck(DECK, header, netlist, folder))
    try:
        with Session(deck, folder, write_spiceinit(folder / "spiceinit"), folder / "ngspice.log") as run:
            measure(run, folder, vdd, vddd, agreement)
    except (OSError, ValueError) as error:
        print(f"linearity bench fails: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
