#!/usr/bin/env python3
# Threshold gradient and source drop bench

import csv
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from dash_steer import waveform  # noqa: E402
from dash_steer.decks import (GATE_CORE, GATE_STIMULUS, bench_environment, check_inputs,  # noqa: E402
                              rewrite_netlist, run_decks, write_spiceinit)
from dash_steer.groups import GROUPS, code_currents  # noqa: E402
from dash_steer.linearity import CODES, HOLD_S, endpoint_inl_dnl, read_staircase, worst  # noqa: E402
from dash_steer.metal import scale_to  # noqa: E402
from placement import GROUP_SIZES, ROW_ORDER_TABLE, TABLE, check_table, read_table  # noqa: E402

GRADIENT_V = 2e-3
CENTRE = 7.5
SPAN = 15.0
RISE_COLUMN = "source_rise_mv"
ARRAY_PATH = "xcore.xarray"

# The staircase runs as the linearity bench does. The operating points are taken at
# full scale, although any code would do, since the array current does not change with it.
# The calibration buses float while every calibration switch is off, so every node
# gets 1 TOhm to ground.
STAIRCASE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-13 trtol=200 rshunt=1e12"
OPERATING_OPTIONS = "reltol=1e-5 abstol=1e-13 rshunt=1e12"
OPERATING_CODE = 255


def unit_shifts(cells, axis):
    """Return {group: [threshold shift in V]} for a gradient along axis "x" or "y"."""
    shifts = {group: [] for group in GROUP_SIZES}
    for row, col, group in sorted(cells):
        position = col if axis == "x" else row
        shifts[group].append(GRADIENT_V * (position - CENTRE) / SPAN)
    return shifts


def read_source_rises(path):
    """Return {(row, col): source rise in mV at 27 C} from the source_rise_mv column of a placement table."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        names = reader.fieldnames or []
        if RISE_COLUMN not in names or "row" not in names or "col" not in names:
            raise ValueError(f"{path}: no {RISE_COLUMN} column beside row and col (has {','.join(names)})")
        rises = {}
        for number, record in enumerate(reader, start=2):
            try:
                cell = int(record["row"]), int(record["col"])
                rise = float(record[RISE_COLUMN])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: cannot read row, col and {RISE_COLUMN}") from None
            if not np.isfinite(rise) or rise < 0:
                raise ValueError(f"{path}:{number}: source rise {rise:g} mV is not a finite rise")
            if cell in rises:
                raise ValueError(f"{path}:{number}: unit at row {cell[0]}, col {cell[1]} is listed twice")
            rises[cell] = rise
    return rises


def unit_rises(cells, rises_mv, temp_c):
    """Return {group: [source rise in V at temp_c]} for the units of a placement table."""
    rises = {group: [] for group in GROUP_SIZES}
    for row, col, group in sorted(cells):
        if (row, col) not in rises_mv:
            raise ValueError(f"no source rise for the unit at row {row}, col {col}")
        rises[group].append(scale_to(rises_mv[(row, col)], temp_c) * 1e-3)
    return rises


def staircase_deck(which, header, netlist, folder, core, stimulus):
    return "\n".join([
        f"* gradient staircase {which}",
        f".include {header}",
        f".include {netlist}",
        f".include {core}",
        f".include {stimulus}",
        f".options {STAIRCASE_OPTIONS}",
        ".control",
        "save vsense_p#branch vsense_n#branch code",
        f"tran 1n {CODES * HOLD_S:.6g} 0 50n",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder}/{which}.txt i(vsense_p) i(vsense_n) v(code)",
        ".endc",
        ".end",
        "",
    ])


def operating_deck(which, header, netlist, folder, core, stimulus):
    names = [f"group_{group}" for group in GROUPS]
    return "\n".join([
        f"* gradient operating point {which}",
        f".include {header}",
        f".include {netlist}",
        f".include {core}",
        f".include {stimulus}",
        f".options {OPERATING_OPTIONS}",
        ".control",
        f"alter vcode dc = {OPERATING_CODE}",
        "op",
        *[f"let group_{group} = i(v.{ARRAY_PATH}.vammeter_{group})" for group in GROUPS],
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder}/{which}.txt {' '.join(names)}",
        ".endc",
        ".end",
        "",
    ])


def read_groups(path):
    """Return {group: current} from the one operating point of a group-current file."""
    columns = [f"group_{group}" for group in GROUPS]
    table = waveform.read_table(path, columns)
    rows = len(table[columns[0]])
    if rows != 1:
        raise ValueError(f"{path}: {rows} rows, expected one operating point")
    return {group: float(table[f"group_{group}"][0]) for group in GROUPS}


def main():
    # read the environment
    try:
        header, netlist, folder = bench_environment("gradient", ["SIGNOFF_TEMP"])
    except ValueError as error:
        print(error)
        return 1
    print(f"gradient bench at corner {os.environ.get('SIGNOFF_CORNER', 'unnamed')} in {folder}")

    try:
        temp_c = float(os.environ["SIGNOFF_TEMP"])

        check_inputs(header, netlist)

        # read the placement tables and the source rises
        tables = {}
        for name, path, common_centroid in (("common", TABLE, True), ("row_order", ROW_ORDER_TABLE, False)):
            cells = read_table(path)
            faults = check_table(cells, common_centroid)
            if faults:
                raise ValueError(f"{path}: " + "; ".join(faults))
            tables[name] = cells

        # The table's rises are solved against the array's vssa pins, where the bias replica's
        # source joins too, so each goes between a unit source and the core's vssa node.
        rises = unit_rises(tables["common"], read_source_rises(TABLE), temp_c)
        rise_mean_mv = 1e3 * float(np.mean([rise for values in rises.values() for rise in values]))
        print(f"source rises from {TABLE}, scaled to {temp_c:g} C: mean {rise_mean_mv:.5f} mV")

        # Units of one group are in parallel, so a group takes its units' shifts and rises
        # in any order. Only the common-centroid gradients need every code simulated.
        text = netlist.read_text()
        variants = {
            "x": ("staircase", {"shifts": unit_shifts(tables["common"], "x")}),
            "y": ("staircase", {"shifts": unit_shifts(tables["common"], "y")}),
            "x_row_order": ("operating", {"shifts": unit_shifts(tables["row_order"], "x"), "ammeters": True}),
            "y_row_order": ("operating", {"shifts": unit_shifts(tables["row_order"], "y"), "ammeters": True}),
            "source_drop": ("operating", {"rises": rises, "ammeters": True}),
        }
        init_folder = write_spiceinit(folder / "spiceinit")
        decks = {}
        for which, (kind, rewrite) in variants.items():
            rewritten, counts = rewrite_netlist(text, **rewrite)
            rewritten_path = folder / f"netlist_{which}.spice"
            rewritten_path.write_text(rewritten)
            deck = folder / f"gradient_{which}.sp"
            (folder / f"{which}.txt").unlink(missing_ok=True)
            make = staircase_deck if kind == "staircase" else operating_deck
            deck.write_text(make(which, header, rewritten_path, folder, GATE_CORE, GATE_STIMULUS))
            decks[which] = deck
    except (OSError, ValueError) as error:
        print(f"gradient bench fails: {error}")
        return 1

    counts_text = ", ".join(f"{group} {count}" for group, count in counts.items())
    print(f"The unit_array subcircuit was read from {netlist}, with these units per group: {counts_text}.")

    # run the staircases first, since they take longest
    results = run_decks(list(decks.values()), folder, init_folder)
    failed = [fault for faults in results.values() for fault in faults]

    # fit the endpoint INL of every run
    figures = {}
    for which, (kind, _) in variants.items():
        if results[decks[which]]:
            continue
        path = folder / f"{which}.txt"
        try:
            if kind == "staircase":
                currents, _ = read_staircase(path)
            else:
                groups = read_groups(path)
                print(f"Group currents of {which}: " + ", ".join(f"{group} {value * 1e6:.4f} uA"
                                                                 for group, value in groups.items()) + ".")
                currents = code_currents(groups)
            inl, _ = endpoint_inl_dnl(currents)
            code, value = worst(inl)
        except (OSError, ValueError) as error:
            failed.append(f"{which}.txt: {error}")
            continue
        print(f"Run {which} has its worst INL of {value:+.4f} LSB at code {code}.")
        name = "inl_source_drop_lsb" if which == "source_drop" else f"inl_{which}_lsb"
        figures[name] = abs(value)

    for fault in failed:
        print(f"FAILED {fault}")
    if failed:
        return 1
    figures["source_rise_mean_mv"] = rise_mean_mv
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
