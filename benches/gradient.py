#!/usr/bin/env python3
# Threshold gradient bench

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "layout"))

from dash_steer.linearity import endpoint_inl_dnl, read_sweep, worst  # noqa: E402
from placement import GROUP_SIZES, ROW_ORDER_TABLE, TABLE, check_table, read_table  # noqa: E402

# The bench trusts that each unit sits where the placement table says. Once the array
# is drawn, the unit coordinates and drain nets extracted from the layout must be
# compared with the table, and any difference must fail the bench. Until then the
# schematic array is generated from the table itself.

GRADIENT_V = 2e-3
CENTRE = 7.5
SPAN = 15.0
GROUND = "vssa"
UNIT_MODEL = "sg13_hv_nmos"

CORE = ROOT / "analog" / "dash_steer_core.spice"
STIMULUS = ROOT / "benches" / "sweep.inc"
TIMEOUT_S = 1200
PARALLEL_RUNS = 2
INCLUDE_DEPTH = 8


def unit_shifts(cells, axis):
    """Return {group: [threshold shift in V]} for a gradient along axis "x" or "y"."""
    shifts = {group: [] for group in GROUP_SIZES}
    for row, col, group in sorted(cells):
        position = col if axis == "x" else row
        shifts[group].append(GRADIENT_V * (position - CENTRE) / SPAN)
    return shifts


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


def rewrite_netlist(text, shifts, subckt="unit_array"):
    """Put a threshold shift in series with every unit gate of the subcircuit.

    shifts maps each group (drain net) to its units' threshold shifts in V. Return the
    rewritten text and {group: unit count}. Raise ValueError when the subcircuit is
    missing or twice defined, a line cannot be read, or a group has the wrong count.
    """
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
    groups = {group.lower(): group for group in shifts}
    units = {group: [] for group in shifts}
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
            group = groups[drain if drain in groups else source]
        elif drain == GROUND and source == GROUND:
            continue
        else:
            raise ValueError(f"{UNIT_MODEL} on an unknown drain net {nodes[0]}: {line}")

        # refuse multipliers, since one instance must be one unit
        for parameter in parameters:
            name, _, value = parameter.partition("=")
            if name.lower() == "m" and value.strip() not in ("1", "1.0"):
                raise ValueError(f"unit with {parameter}, expected one instance per unit: {line}")
        units[group].append((k, tokens))

    # check every group's count
    wrong = [f"{group} has {len(units[group])} units, expected {len(shifts[group])}"
             for group in shifts if len(units[group]) != len(shifts[group])]
    if wrong:
        raise ValueError("; ".join(wrong))

    # rewrite the unit lines with a source in series with the gate
    used = {token.lower() for _, line in joined[start:end] for token in strip_comment(line).split()}
    replaced = {}
    index = 0
    for group, members in units.items():
        for (k, tokens), shift in zip(members, shifts[group]):
            node = f"gradient_g{index}"
            if node in used:
                raise ValueError(f"node name {node} is already used in {subckt}")
            gate = tokens[2]
            tokens = tokens[:2] + [node] + tokens[3:]
            replaced[k] = [" ".join(tokens), f"vgradient{index} {node} {gate} dc {-shift:.10e}"]
            index += 1

    # keep every other line as it was
    output = []
    for k in range(len(joined)):
        if k in replaced:
            output += replaced[k]
        else:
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


def write_spiceinit(folder):
    """Write a start-up file with one thread and the kit's compiled models."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ValueError("PDK_ROOT is not set")
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise ValueError(f"no .osdi files under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def deck_text(which, header, netlist, folder, core, stimulus):
    return "\n".join([
        f"* gradient sweep {which}",
        f".include {header}",
        f".include {netlist}",
        f".include {core}",
        f".include {stimulus}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "dc vcode 0 255 1",
        f"wrdata {folder}/{which}.txt i(vsense_p) i(vsense_n)",
        ".endc",
        ".end",
        "",
    ])


def log_faults(log):
    """Return the lines of an ngspice log that void the run."""
    return [line for line in log.splitlines()
            if line.lstrip().lower().startswith("error") or "timestep too small" in line.lower()]


def run_sweep(deck, folder, init_folder):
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

    faults = [f"{deck.name}: {line.strip()}" for line in log_faults(log_path.read_text(errors="replace"))]
    if result.returncode != 0:
        faults.append(f"{deck.name}: ngspice exited with {result.returncode}")
    print(f"finished {deck.name} with {len(faults)} faults, log in {log_path}", flush=True)
    return faults


def run_sweeps(decks, folder, init_folder):
    """Run the decks, at most PARALLEL_RUNS at once. Return {deck: faults}."""
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        results = pool.map(lambda deck: run_sweep(deck, folder, init_folder), decks)
        return dict(zip(decks, results))


def main():
    # read the environment
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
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
        # check that the shifted array is the only one the decks will see
        for path in (header, netlist, CORE, STIMULUS):
            if not path.is_file():
                raise ValueError(f"{path} is missing")
        for path in (CORE, STIMULUS):
            if definitions(path, "unit_array"):
                raise ValueError(f"{path} brings its own unit_array, which would hide the shifted one")

        # read the placement tables
        tables = {}
        for suffix, path, common_centroid in (("", TABLE, True), ("_row_order", ROW_ORDER_TABLE, False)):
            cells = read_table(path)
            faults = check_table(cells, common_centroid)
            if faults:
                raise ValueError(f"{path}: " + "; ".join(faults))
            tables[suffix] = cells

        # write one shifted netlist and deck for each gradient and table
        text = netlist.read_text()
        init_folder = write_spiceinit(folder / "spiceinit")
        decks = {}
        for axis in ("x", "y"):
            for suffix, cells in tables.items():
                which = f"{axis}{suffix}"
                shifted, counts = rewrite_netlist(text, unit_shifts(cells, axis))
                shifted_path = folder / f"netlist_{which}.spice"
                shifted_path.write_text(shifted)
                deck = folder / f"gradient_{which}.sp"
                (folder / f"{which}.txt").unlink(missing_ok=True)
                deck.write_text(deck_text(which, header, shifted_path, folder, CORE, STIMULUS))
                decks[which] = deck
    except (OSError, ValueError) as error:
        print(f"gradient bench fails: {error}")
        return 1

    counts_text = ", ".join(f"{group} {count}" for group, count in counts.items())
    print(f"The unit_array subcircuit was read from {netlist}, with these units per group: {counts_text}.")

    # run the sweeps
    results = run_sweeps(list(decks.values()), folder, init_folder)
    failed = [fault for faults in results.values() for fault in faults]

    # fit the endpoint INL of every sweep
    figures = {}
    for which in decks:
        if any(results[decks[which]]):
            continue
        try:
            currents = read_sweep(folder / f"{which}.txt")
            inl, _ = endpoint_inl_dnl(currents)
            code, value = worst(inl)
        except (OSError, ValueError) as error:
            failed.append(f"{which}.txt: {error}")
            continue
        print(f"Sweep {which} has its worst INL of {value:+.4f} LSB at code {code}.")
        figures[f"inl_{which}_lsb"] = abs(value)

    for fault in failed:
        print(f"FAILED {fault}")
    if failed:
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
