#!/usr/bin/env python3
# Threshold gradient and source drop bench

import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from dash_steer import waveform  # noqa: E402
from dash_steer.groups import GROUPS, code_currents  # noqa: E402
from dash_steer.linearity import CODES, HOLD_S, endpoint_inl_dnl, read_staircase, solver_faults, worst  # noqa: E402
from dash_steer.metal import scale_to  # noqa: E402
from placement import GROUP_SIZES, ROW_ORDER_TABLE, TABLE, check_table, read_table  # noqa: E402

GRADIENT_V = 2e-3
CENTRE = 7.5
SPAN = 15.0
GROUND = "vssa"
UNIT_MODEL = "sg13_hv_nmos"
RISE_COLUMN = "source_rise_mv"

CORE = ROOT / "analog" / "dash_steer_core.spice"
STIMULUS = ROOT / "benches" / "sweep.inc"
ARRAY_PATH = "xcore.xarray"
TIMEOUT_S = 1200
PARALLEL_RUNS = 2
INCLUDE_DEPTH = 8

# The staircase runs as the linearity bench does. The operating points are taken at
# full scale, although any code would do, since the array current does not change with it.
STAIRCASE_OPTIONS = "method=gear reltol=1e-4 abstol=1e-12 chgtol=1e-13 trtol=200"
OPERATING_OPTIONS = "reltol=1e-5 abstol=1e-13"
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


def logical_lines(lines):
    """Join SPICE continuation lines. Return (first physical index, text) pairs."""
    joined = []
    for index, line in enumerate(lines):
        if line.startswith("+") and joined and not joined[-1][1].lstrip().startswith("*"):
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:])
        else:
            joined.append((index, line))
    return joined


def strip_comment(text):
    for marker in (" $ ", " ;", "\t$ ", "\t;"):
        text = text.split(marker)[0]
    return text.strip()


def model_split(tokens):
    """Split an instance line into (nodes, model, parameters)."""
    first_parameter = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
    return tokens[1:first_parameter - 1], tokens[first_parameter - 1], tokens[first_parameter:]


def rewrite_netlist(text, shifts=None, rises=None, ammeters=False, subckt="unit_array"):
    """Rewrite the units of the array subcircuit for a gradient, a source drop or group currents.

    shifts maps each group (drain net) to its units' threshold shifts in V, each put in
    series with a unit gate. rises maps each group to its units' source rises in V, each
    put between a unit source and vssa with the bulk left on vssa. ammeters puts a 0 V
    source between each group net and its units. Return the rewritten text and
    {group: unit count}. Raise ValueError when the subcircuit is missing or twice
    defined, a line cannot be read, or a group has the wrong count.
    """
    given = [values for values in (shifts, rises) if values is not None]
    if not given:
        raise ValueError("neither gate shifts nor source rises given")
    expected = {group: len(values) for group, values in given[0].items()}
    if any({group: len(values) for group, values in other.items()} != expected for other in given[1:]):
        raise ValueError("gate shifts and source rises disagree on the groups or their sizes")

    lines = text.splitlines()
    joined = logical_lines(lines)

    # find the subcircuit
    starts = [k for k, (_, line) in enumerate(joined)
              if re.match(rf"\s*\.subckt\s+{re.escape(subckt)}(\s|$)", line, re.IGNORECASE)]
    if not starts:
        raise ValueError(f"no .subckt {subckt} in the netlist")
    if len(starts) > 1:
        raise ValueError(f".subckt {subckt} is defined {len(starts)} times")
    start = starts[0]
    end = next((k for k in range(start + 1, len(joined))
                if re.match(r"\s*\.ends\b", joined[k][1], re.IGNORECASE)), None)
    if end is None:
        raise ValueError(f".subckt {subckt} has no .ends")

    # collect the units by drain net
    groups = {group.lower(): group for group in expected}
    units = {group: [] for group in expected}
    for k in range(start + 1, end):
        line = strip_comment(joined[k][1])
        if not line or line.startswith("*"):
            continue
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            raise ValueError(f"nested .subckt inside {subckt}: {line}")
        tokens = line.split()
        if not lowered.startswith("x"):
            continue
        nodes, model, parameters = model_split(tokens)
        if model.lower() != UNIT_MODEL:
            continue
        if len(nodes) != 4:
            raise ValueError(f"{UNIT_MODEL} with {len(nodes)} nodes, expected 4: {line}")

        # extraction may swap drain and source, so the group net may be on either
        drain, source = nodes[0].lower(), nodes[2].lower()
        if drain in groups and source in groups:
            raise ValueError(f"unit joins two group nets: {line}")
        if drain in groups or source in groups:
            side = 1 if drain in groups else 3
            group = groups[tokens[side].lower()]
        elif drain == GROUND and source == GROUND:
            continue
        else:
            raise ValueError(f"{UNIT_MODEL} on an unknown drain net {nodes[0]}: {line}")

        # refuse multipliers, since one instance must be one unit
        for parameter in parameters:
            name, _, value = parameter.partition("=")
            if name.lower() == "m" and value.strip() not in ("1", "1.0"):
                raise ValueError(f"unit with {parameter}, expected one instance per unit: {line}")
        units[group].append((k, tokens, side))

    # check every group's count
    wrong = [f"{group} has {len(units[group])} units, expected {expected[group]}"
             for group in expected if len(units[group]) != expected[group]]
    if wrong:
        raise ValueError("; ".join(wrong))

    # give every new node a name that the subcircuit does not use yet
    used = {token.lower() for _, line in joined[start:end] for token in strip_comment(line).split()}

    def new_node(name):
        if name in used:
            raise ValueError(f"node name {name} is already used in {subckt}")
        return name

    # rewrite the unit lines
    replaced = {}
    index = 0
    for group, members in units.items():
        for number, (k, tokens, side) in enumerate(members):
            tokens = list(tokens)
            added = []
            if shifts is not None:
                node = new_node(f"gradient_g{index}")
                added.append(f"vgradient{index} {node} {tokens[2]} dc {-shifts[group][number]:.10e}")
                tokens[2] = node
            if rises is not None:
                if tokens[4 - side].lower() != GROUND:
                    raise ValueError(f"unit source on {tokens[4 - side]}, expected {GROUND}: {' '.join(tokens)}")
                node = new_node(f"rise_s{index}")
                added.append(f"vrise{index} {node} {tokens[4 - side]} dc {rises[group][number]:.10e}")
                tokens[4 - side] = node
            if ammeters:
                tokens[side] = new_node(f"ammeter_{group}")
            replaced[k] = [" ".join(tokens)] + added
            index += 1

    # keep every other line as it was, and put the ammeters before .ends
    output = []
    for k in range(len(joined)):
        if k in replaced:
            output += replaced[k]
            continue
        if k == end and ammeters:
            output += [f"vammeter_{group} {group} ammeter_{group} 0" for group in units]
        output += lines_of(lines, joined, k)
    counts = {group: len(members) for group, members in units.items()}
    return "\n".join(output) + "\n", counts


def lines_of(lines, joined, k):
    """Return the physical lines of logical line k."""
    first = joined[k][0]
    last = joined[k + 1][0] if k + 1 < len(joined) else len(lines)
    return lines[first:last]


def definitions(path, subckt, depth=0):
    """Return the files reached from path through .include that define the subcircuit."""
    if depth > INCLUDE_DEPTH:
        raise ValueError(f"{path}: includes nest deeper than {INCLUDE_DEPTH}")
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt:
            found.append(Path(path))
        if len(words) >= 2 and words[0].lower() in (".include", ".inc"):
            target = Path(words[1].strip("'\""))
            if not target.is_absolute():
                target = Path(path).parent / target
            if not target.is_file():
                raise ValueError(f"{path}: included file {target} is missing")
            found += definitions(target, subckt, depth + 1)
    return found


def check_inputs(header, netlist):
    """Raise ValueError when a deck input is missing or the core brings its own array."""
    for path in (header, netlist, CORE, STIMULUS):
        if not path.is_file():
            raise ValueError(f"{path} is missing")

    # check that the rewritten array is the only one the decks will see
    for path in (CORE, STIMULUS):
        if definitions(path, "unit_array"):
            raise ValueError(f"{path} brings its own unit_array, which would hide the rewritten one")


def write_spiceinit(folder):
    """Write a start-up file with one thread and the kit's compiled models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise ValueError(f"no .osdi files under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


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
        f"tran 1n {CODES * HOLD_S:.6g} 0 40n",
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


def run_deck(deck, folder, init_folder):
    """Run one deck in batch mode. Return a list of faults, empty when the run is clean."""
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(init_folder))
    log_path = deck.with_suffix(".log")
    print(f"running ngspice on {deck.name}", flush=True)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    except FileNotFoundError:
        return ["ngspice is not installed"]
    except subprocess.TimeoutExpired:
        return [f"{deck.name} ran past {TIMEOUT_S} s"]

    faults = [f"{deck.name}: {line}" for line in solver_faults(log_path.read_text(errors="replace"))]
    if result.returncode != 0:
        faults.append(f"{deck.name}: ngspice exited with {result.returncode}")
    print(f"finished {deck.name} with {len(faults)} faults, log in {log_path}", flush=True)
    return faults


def run_decks(decks, folder, init_folder):
    """Run the decks in their order, at most PARALLEL_RUNS at once. Return {deck: faults}."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = pool.map(lambda deck: run_deck(deck, folder, init_folder), decks)
        return dict(zip(decks, results))


def main():
    # read the environment
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"gradient bench cannot run without {', '.join(missing)}")
        return 1
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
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
            deck.write_text(make(which, header, rewritten_path, folder, CORE, STIMULUS))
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
