#!/usr/bin/env python3
# Static-error model bench

import csv
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from dash_steer import model, waveform  # noqa: E402
from dash_steer.groups import BITS, GROUPS, SEGMENTS  # noqa: E402
from dash_steer.linearity import CODES, HOLD_S, check_log, endpoint_inl_dnl, read_staircase, worst  # noqa: E402
from dash_steer.decks import (GATE_CORE, GATE_STIMULUS, bench_environment, check_inputs,  # noqa: E402
                              rewrite_netlist, run_deck, write_spiceinit)
from placement import GROUP_SIZES, TABLE  # noqa: E402

ARRAY_PATH = "xcore.xarray"
DEVICE = "nsg13_hv_nmos"
FULL_SCALE_CODE = 255
LOAD_STEP_V = 0.1

# Only the agreement row needs the code staircase, and it runs at typical alone, so
# seeded runs at the other corners stop after the two operating points.
AGREEMENT_CORNER = "typical"

# The operating points and the staircase share one set of options, those of the
# linearity bench, so that the model and the sweep see one solution of one circuit.
OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-13 trtol=200 rshunt=1e12"
# Each calibrated group also carries its trim at code 32 less its bleed, which the
# model adds to the group's units.
CALIBRATED = ["b2", "b3"] + SEGMENTS
TRIM_BITS = 6
OPERATING_VECTORS = ["out_p", "out_n", "load", "sense_p", "sense_n"] + [f"trim_{group}" for group in CALIBRATED]


def unit_instances(text, counts):
    """Return [(group, instance name)] in the order of the rewritten source-lead sources."""
    sources = {}
    for line in text.splitlines():
        words = line.lower().split()
        if not words or not words[0].startswith("x"):
            continue
        for word in words[1:5]:
            match = re.fullmatch(r"rise_s(\d+)", word)
            if match:
                sources[int(match.group(1))] = words[0]
    groups = [group for group, count in counts.items() for _ in range(count)]
    if sorted(sources) != list(range(len(groups))):
        raise ValueError(f"found {len(sources)} unit source leads in the rewritten array, expected {len(groups)}")
    return [(groups[index], sources[index]) for index in range(len(groups))]


def operating_lines(units, which):
    """Return control lines that name one operating point's unit and output figures."""
    lines = []
    for index, (_, instance) in enumerate(units):
        device = f"@n.{ARRAY_PATH}.{instance}.{DEVICE}"
        lines += [
            f"let {which}_i{index} = i(v.{ARRAY_PATH}.vrise{index})",
            f"let {which}_gm{index} = {device}[gm]",
            f"let {which}_gmb{index} = {device}[gmb]",
        ]
    lines += [
        f"let {which}_out_p = v(ioutp)",
        f"let {which}_out_n = v(ioutn)",
        f"let {which}_load = v(vdda_load)",
        f"let {which}_sense_p = i(vsense_p)",
        f"let {which}_sense_n = i(vsense_n)",
    ]
    for group in CALIBRATED:
        bits = " + ".join(f"@n.xcore.xtrim{group}.xi{bit}.nsg13_hv_nmos[ids]" for bit in range(TRIM_BITS))
        lines.append(f"let {which}_trim_{group} = {bits} - abs(@n.xcore.xtrim{group}.xbleed.nsg13_hv_pmos[ids])")
    return lines


def operating_names(units, which):
    names = [f"{which}_{name}{index}" for index in range(len(units)) for name in ("i", "gm", "gmb")]
    return names + [f"{which}_{name}" for name in OPERATING_VECTORS]


def model_deck(header, netlist, units, vdd, sweep):
    """Return the one deck of the bench: two operating points and, in a seeded run, the staircase."""
    lines = [
        "* model operating points and code staircase",
        f".include {header}",
        f".include {netlist}",
        f".include {GATE_CORE}",
        f".include {GATE_STIMULUS}",
        f".options {OPTIONS}",
        ".control",
    ]

    # take full scale at the load supply, then 0.1 V above it
    for which, supply in (("op", vdd), ("step", vdd + LOAD_STEP_V)):
        lines += [f"alter vcode dc = {FULL_SCALE_CODE}", f"alter vload dc = {supply:.6f}", "op"]
        lines += operating_lines(units, which)
        lines += ["set wr_singlescale", "set wr_vecnames",
                  f"wrdata {which}.txt " + " ".join(operating_names(units, which)), "destroy all"]

    # run the code staircase on the same draw
    if sweep:
        lines += [
            "alter vcode dc = 0",
            f"alter vload dc = {vdd:.6f}",
            "save vsense_p#branch vsense_n#branch code",
            f"tran 1n {CODES * HOLD_S:.6g} 0 50n",
            "set wr_singlescale",
            "set wr_vecnames",
            "wrdata staircase.txt i(vsense_p) i(vsense_n) v(code)",
        ]
    return "\n".join(lines + [".endc", ".end", ""])


def read_operating_point(path, units, which):
    """Return (per-unit table, output figures) of one operating point written by the deck."""
    names = operating_names(units, which)
    table = waveform.read_table(path, names)
    rows = len(table[names[0]])
    if rows != 1:
        raise ValueError(f"{path}: {rows} rows, expected one operating point")
    value = {name: float(table[name][0]) for name in names}
    bad = [name for name, number in value.items() if not np.isfinite(number)]
    if bad:
        raise ValueError(f"{path}: non-finite {', '.join(bad[:5])}")
    rows = [(group, value[f"{which}_i{k}"], value[f"{which}_gm{k}"], value[f"{which}_gmb{k}"])
            for k, (group, _) in enumerate(units)]
    outputs = {name: value[f"{which}_{name}"] for name in OPERATING_VECTORS}
    return rows, outputs


def write_units(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "current_a", "gm_s", "gmb_s"])
        for group, current, gm, gmb in rows:
            writer.writerow([group, f"{current:.12e}", f"{gm:.12e}", f"{gmb:.12e}"])


def group_sums(rows):
    sums = {group: 0.0 for group in GROUPS}
    for group, current, _, _ in rows:
        sums[group] += current
    return sums


def output_conductances(base, stepped, base_outputs, stepped_outputs):
    """Return {group: S} from the change of each group current with its output level."""
    moved_p = stepped_outputs["out_p"] - base_outputs["out_p"]
    moved_n = stepped_outputs["out_n"] - base_outputs["out_n"]
    if not (moved_p > 0.5 * LOAD_STEP_V and moved_n > 0.5 * LOAD_STEP_V):
        raise ValueError(f"outputs moved by {moved_p * 1e3:.2f} and {moved_n * 1e3:.2f} mV for a "
                         f"{LOAD_STEP_V * 1e3:.0f} mV load step")
    before, after = group_sums(base), group_sums(stepped)
    return {group: (after[group] - before[group]) / (moved_n if group == "dump" else moved_p)
            for group in GROUPS}


def sweep_group_currents(currents):
    """Return {group: A} of the steered groups from the staircase's code pairs."""
    found = {f"b{bit}": currents[1 << bit] - currents[0] for bit in range(4)}
    found.update({f"t{k}": currents[16 * (k + 1)] - currents[16 * k] for k in range(15)})
    return found


def runs_staircase(seeded, corner):
    return seeded and corner == AGREEMENT_CORNER


def spread_error_pct(currents, sigma):
    """Return (measured spread, its error against sigma) in %, from the unit currents of one draw."""
    currents = np.asarray(currents, dtype=float)
    if currents.size < 2 or not np.all(np.isfinite(currents)) or np.min(currents) <= 0:
        raise ValueError(f"cannot take a spread of {currents.size} unit currents that are not all positive")
    if not (np.isfinite(sigma) and sigma > 0):
        raise ValueError(f"population sigma {sigma} is not positive")
    spread = float(np.std(currents, ddof=1) / np.mean(currents))
    return 100 * spread, 100 * abs(spread / sigma - 1)


def lowest_resistance(conductances, groups):
    """Return (group, MOhm) of the lowest output resistance among the groups."""
    bad = [group for group in groups if not conductances[group] > 0]
    if bad:
        raise ValueError(f"output conductance not positive for {', '.join(bad)}")
    group = max(groups, key=lambda name: conductances[name])
    return group, 1e-6 / conductances[group]


def print_figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}f}")


def spectrum_levels(currents):
    """Return the level in dBc of every bin of one array playing the tone record."""
    power = np.abs(np.fft.rfft(currents[model.record_codes()])) ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / power[model.CYCLES])


def report(folder, outputs, conductances, temp_c, seeded, swept):
    """Fit the model to the operating point, hold a seeded draw against it or run the population."""
    units = model.read_units(folder / "units.csv")
    conductance = model.group_vector(conductances)
    load_v, v_op = outputs["load"], outputs["out_p"]
    load_ohm = (load_v - v_op) / outputs["sense_p"]
    currents = model.unit_vector(units.current)
    gm_over_i = float(np.mean(model.unit_vector(units.gm) / currents))
    sigma = model.unit_sigma(gm_over_i)
    print(f"Load {load_ohm:.2f} ohm from {load_v:.4f} V, ioutp at {v_op:.4f} V with full scale "
          f"{outputs['sense_p'] * 1e3:.5f} mA; unit gm/I {gm_over_i:.3f} /V, sigma(I)/I {100 * sigma:.3f} %.")
    print("Output conductance of each group in nS: "
          + ", ".join(f"{group} {value * 1e9:.3f}" for group, value in conductances.items()) + ".")

    # share each trim's net current over its group's units
    trims = {group: np.full(model.SIZES[group], outputs.get(f"trim_{group}", 0.0) / model.SIZES[group])
             for group in model.GROUPS}
    print("Trim at code 32 less bleed in nA: "
          + ", ".join(f"{group} {outputs[f'trim_{group}'] * 1e9:.1f}" for group in CALIBRATED) + ".")

    # fit the operating point as it is
    codes = model.code_currents(model.group_currents(units, trims), conductance, load_ohm, load_v, v_op)
    inl, dnl = model.inl_dnl(codes)
    print_figure("inl_lsb", abs(model.signed_worst(inl)))
    print_figure("dnl_lsb", abs(model.signed_worst(dnl)))
    print_figure("unit_sigma_pct", 100 * sigma)
    print_figure("segment_conductance_ns", 1e9 * float(np.mean([conductances[g] for g in SEGMENTS])))
    print_figure("load_ohm", load_ohm, 2)

    # report the lowest output resistance
    segment, segment_mohm = lowest_resistance(conductances, SEGMENTS)
    binary, binary_mohm = lowest_resistance(conductances, BITS)
    print(f"Lowest output resistance: segment {segment} {segment_mohm:.1f} MOhm, binary group {binary} "
          f"{binary_mohm:.1f} MOhm.")
    print_figure("segment_rout_min_mohm", segment_mohm, 2)
    print_figure("binary_rout_min_mohm", binary_mohm, 2)

    # hold a seeded draw against the population's spread
    spread, spread_error = spread_error_pct(currents, sigma)
    if seeded:
        print_figure("unit_spread_pct", spread)
        print_figure("spread_error_pct", spread_error, 3)
    else:
        print(f"Spread of the units without mismatch {spread:.4f} %.")

    # compare with the staircase of the same draw
    if swept:
        sweep, _ = read_staircase(folder / "staircase.txt")
        lsb = (sweep[-1] - sweep[0]) / (CODES - 1)
        from_sweep, from_model = sweep_group_currents(sweep), sweep_group_currents(codes)
        difference = max(abs(from_sweep[group] - from_model[group]) for group in from_sweep) / lsb
        sweep_inl, _ = endpoint_inl_dnl(sweep)
        code, error = worst(model.inl_dnl(codes)[0] - sweep_inl)
        print(f"The model's INL differs most from the staircase's at code {code}, by {error:+.4f} LSB.")
        print_figure("group_difference_lsb", difference)
        print_figure("inl_error_lsb", model.agreement_lsb(sweep, codes))
    if seeded:
        return 0

    # add the placement table's systematic offsets
    cells = model.read_placement(TABLE)
    rises = model.source_rises(cells, temp_c)
    for name, offsets in (("inl_source_drop_lsb", model.unit_offsets(units, rises=rises)),
                          ("inl_gradient_x_lsb", model.unit_offsets(units, shifts=model.gradient_shifts(cells, "x"))),
                          ("inl_gradient_y_lsb", model.unit_offsets(units, shifts=model.gradient_shifts(cells, "y")))):
        offsets = {group: offsets[group] + trims[group] for group in model.GROUPS}
        shifted = model.code_currents(model.group_currents(units, offsets), conductance, load_ohm, load_v, v_op)
        print_figure(name, abs(model.signed_worst(model.inl_dnl(shifted)[0])))

    # spread the units over the population
    rise_offsets = model.unit_offsets(units, rises=rises)
    groups = model.population(units, sigma, offsets={group: rise_offsets[group] + trims[group]
                                                     for group in model.GROUPS})
    population = model.code_currents(groups, conductance, load_ohm, load_v, v_op)
    worst_inl, worst_dnl = model.worst_inl_dnl(population)
    tones = model.tone_levels(population)
    sfdr = model.sfdr_at_yield(tones["sfdr"])
    with open(folder / "population.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["inl_lsb", "dnl_lsb", "sfdr_dbc", "hd2_dbc", "hd3_dbc"])
        for row in zip(worst_inl, worst_dnl, tones["sfdr"], tones["hd2"], tones["hd3"]):
            writer.writerow([f"{value:.6g}" for value in row])

    # keep the spectrum of the array at the population's SFDR
    index = int(np.flatnonzero(tones["sfdr"] == sfdr)[0])
    levels = spectrum_levels(population[index])
    with open(folder / "spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "level_dbc"])
        for number, level in enumerate(levels):
            writer.writerow([f"{number * model.SAMPLE_RATE_HZ / model.SAMPLES:.1f}", f"{level:.3f}"])

    print(f"Population of {len(population)} arrays: worst |INL| {np.max(np.abs(worst_inl)):.4f} LSB, "
          f"worst |DNL| {np.max(np.abs(worst_dnl)):.4f} LSB.")
    print_figure("yield_pct", model.yield_pct(population), 3)
    print_figure("sfdr_dbc", sfdr, 2)
    print_figure("sfdr_median_dbc", float(np.median(tones["sfdr"])), 2)
    print_figure("hd2_median_dbc", float(np.median(tones["hd2"])), 2)
    return 0


def main():
    # read the environment
    try:
        header, netlist, folder = bench_environment("model", ["SIGNOFF_TEMP", "SIGNOFF_VDD"])
    except ValueError as error:
        print(error)
        return 1
    seed = os.environ.get("SIGNOFF_SEED", "")
    seeded = seed not in ("", "0", "none")
    corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    swept = runs_staircase(seeded, corner)
    print(f"model bench at corner {corner}, seed {seed or 'none'}, "
          f"{'with' if swept else 'without'} the code staircase, in {folder}")

    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])

        check_inputs(header, netlist)

        # put a 0 V source in every unit's source lead
        zero = {group: [0.0] * GROUP_SIZES[group] for group in GROUPS}
        rewritten, counts = rewrite_netlist(netlist.read_text(), rises=zero)
        units = unit_instances(rewritten, counts)
        rewritten_path = folder / "netlist_model.spice"
        rewritten_path.write_text(rewritten)

        # write and run the deck
        deck = folder / "model.sp"
        for name in ("op.txt", "step.txt", "staircase.txt"):
            (folder / name).unlink(missing_ok=True)
        deck.write_text(model_deck(header, rewritten_path, units, vdd, swept))
    except (OSError, ValueError) as error:
        print(f"model bench fails: {error}")
        return 1

    started = time.monotonic()
    faults = run_deck(deck, folder, write_spiceinit(folder / "spiceinit"))
    print(f"ngspice took {time.monotonic() - started:.1f} s")
    if faults:
        for fault in faults:
            print(f"FAILED {fault}")
        return 1

    try:
        check_log(deck.with_suffix(".log"))
        base, base_outputs = read_operating_point(folder / "op.txt", units, "op")
        stepped, stepped_outputs = read_operating_point(folder / "step.txt", units, "step")
        write_units(folder / "units.csv", base)
        conductances = output_conductances(base, stepped, base_outputs, stepped_outputs)
        return report(folder, base_outputs, conductances, temp_c, seeded, swept)
    except (OSError, ValueError) as error:
        print(f"model bench fails: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(main())
