#!/usr/bin/env python3
# Unit array layout readback

import argparse
import csv
import math
import os
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "unit_array.gds"
TABLE = ROOT / "layout" / "placement.csv"
TOP = "unit_array"

# IHP SG13G2 GDS layer numbers, drawing on datatype 0
LAYERS = {
    "Activ": 1,
    "GatPoly": 5,
    "Cont": 6,
    "Metal1": 8,
    "Metal2": 10,
    "pSD": 14,
    "Via1": 19,
    "Via2": 29,
    "Metal3": 30,
    "NWell": 31,
    "ThickGateOx": 44,
    "Via3": 49,
    "Metal4": 50,
    "Via4": 66,
    "Metal5": 67,
    "TopVia1": 125,
    "TopMetal1": 126,
    "TopVia2": 133,
    "TopMetal2": 134,
}
DRAWING = 0

# drawing, pin and text datatypes of a metal
LABEL_DATATYPES = (0, 2, 25)

STACK = ["Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4",
         "Via4", "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
METALS = STACK[1::2]

GROUND = "vssa"
TOLERANCE_UM = 0.05
NAME_LENGTH = 48
COLUMNS = ["row", "col", "group", "x_um", "y_um"]


class InputError(Exception):
    """A layout or table that cannot be measured."""


@dataclass
class Transistor:
    name: str
    x_um: float
    y_um: float
    source: str
    gate: str
    drain: str
    width_um: float
    length_um: float

    @property
    def dummy(self):
        return self.source == self.gate == self.drain == GROUND

    def drain_net(self):
        """Return the diffusion net that is not the ground, or a joined name when none or both are."""
        if self.source == GROUND and self.drain != GROUND:
            return self.drain
        if self.drain == GROUND and self.source != GROUND:
            return self.source
        return f"{self.source}|{self.drain}"


@dataclass
class Unit:
    row: int
    col: int
    group: str
    x_um: float
    y_um: float


def open_layout(path, top_name=TOP):
    """Read a GDS file and return (layout, top cell)."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such GDS file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path}: cannot be read ({error})") from None

    # take the named top cell, else the only one
    top = layout.cell(top_name)
    if top is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise InputError(f"{path}: no cell {top_name} and {len(tops)} top cells")
        top = layout.cell(tops[0])
    return layout, top


def has_shapes(layout, top, name, datatype=DRAWING):
    index = layout.find_layer(LAYERS[name], datatype)
    return index is not None and not top.begin_shapes_rec(index).at_end()


def check_layers(layout, top, needed):
    """Raise InputError when a needed layer or a layer of a used via level is empty."""
    missing = [name for name in needed if not has_shapes(layout, top, name)]

    # require both metals of a used via, and the via below a used metal
    present = {name: has_shapes(layout, top, name) for name in STACK}
    for lower, via, upper in zip(STACK[1::2], STACK[2::2], STACK[3::2]):
        if present[via]:
            missing += [name for name in (lower, upper) if not present[name]]
        elif present[upper]:
            missing.append(via)

    if missing:
        names = ", ".join(f"{name} ({LAYERS[name]}/{DRAWING})" for name in dict.fromkeys(missing))
        raise InputError(f"{top.name}: no shapes on {names}")


def region(layout, top, name):
    index = layout.find_layer(LAYERS[name], DRAWING)
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index))


def labels(layout, top, name):
    """Return the texts of a metal placed in the top cell itself."""
    texts = kdb.Texts()
    for datatype in LABEL_DATATYPES:
        index = layout.find_layer(LAYERS[name], datatype)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        shapes.max_depth = 0
        texts += kdb.Texts(shapes)
    return texts


def extract_transistors(layout, top):
    """Extract the thick-oxide NMOS of a flattened cell and return Transistor records."""
    check_layers(layout, top, ["Activ", "GatPoly", "ThickGateOx", "Cont", "Metal1"])
    extractor = kdb.LayoutToNetlist(top.name, layout.dbu)

    # derive device layers
    activ = region(layout, top, "Activ")
    poly = region(layout, top, "GatPoly")
    oxide = region(layout, top, "ThickGateOx")
    nwell = region(layout, top, "NWell")
    nplus = activ - region(layout, top, "pSD") - nwell
    gate = (poly & nplus).inside(oxide)
    diffusion = activ - poly
    bulk = kdb.Region(top.bbox().enlarged(1)) - nwell
    for layer, name in [(poly, "poly"), (gate, "gate"), (diffusion, "diffusion"), (bulk, "bulk")]:
        extractor.register(layer, name)

    device = kdb.DeviceExtractorMOS4Transistor("sg13_hv_nmos")
    extractor.extract_devices(device, {"SD": diffusion, "G": gate, "P": poly, "W": bulk})

    # connect diffusion and poly up through the metal stack
    conductors = [diffusion, poly, bulk]
    layers = {}
    for name in STACK:
        layers[name] = region(layout, top, name)
        extractor.register(layers[name], name)
        conductors.append(layers[name])
    for layer in conductors:
        extractor.connect(layer)
    extractor.connect(diffusion, layers["Cont"])
    extractor.connect(poly, layers["Cont"])
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(layers[lower], layers[upper])

    # name nets from the port labels
    for name in METALS:
        texts = labels(layout, top, name)
        extractor.register(texts, f"{name}_label")
        extractor.connect(layers[name], texts)

    extractor.extract_netlist()
    circuit = extractor.netlist().circuit_by_name(top.name)

    transistors = []
    for item in circuit.each_device():
        nets = {}
        for terminal in ("S", "G", "D"):
            net = item.net_for_terminal(item.device_class().terminal_id(terminal))
            nets[terminal] = net.expanded_name() if net is not None else "(open)"

            # shorten the joined label list of a short
            if len(nets[terminal]) > NAME_LENGTH:
                nets[terminal] = nets[terminal][:NAME_LENGTH] + "..."
        centre = item.trans.disp
        transistors.append(Transistor(item.expanded_name(), centre.x, centre.y, nets["S"], nets["G"],
                                      nets["D"], item.parameter("W"), item.parameter("L")))
    return transistors


def read_table(path):
    """Read the placement table with gate centres and return Unit records."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such table")
    text = path.read_text()
    if not text.endswith("\n"):
        raise InputError(f"{path}: last line is not terminated, the table is truncated")

    reader = csv.reader(text.splitlines())
    header = [name.strip() for name in next(reader, [])]
    absent = [name for name in COLUMNS if name not in header]
    if absent:
        raise InputError(f"{path}: header {header} lacks {', '.join(absent)}")
    position = {name: header.index(name) for name in COLUMNS}

    units = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(header):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            row = int(fields[position["row"]])
            col = int(fields[position["col"]])
            x_um = float(fields[position["x_um"]])
            y_um = float(fields[position["y_um"]])
        except ValueError:
            raise InputError(f"{path}:{number}: cannot read {fields}") from None
        if not (math.isfinite(x_um) and math.isfinite(y_um)):
            raise InputError(f"{path}:{number}: coordinates must be finite")
        units.append(Unit(row, col, fields[position["group"]].strip(), x_um, y_um))
    return units


def check_table(units, group_sizes=None):
    """Raise InputError unless the units fill a rectangular grid once, with the given group sizes."""
    if not units:
        raise InputError("the table holds no units")
    cells = [(unit.row, unit.col) for unit in units]
    rows = 1 + max(row for row, _ in cells)
    cols = 1 + max(col for _, col in cells)
    grid = {(row, col) for row in range(rows) for col in range(cols)}
    if len(set(cells)) != len(cells) or set(cells) != grid:
        raise InputError(f"{len(units)} units do not fill a {rows} x {cols} grid once each, "
                         "so the table is truncated or garbled")
    if group_sizes is None:
        return

    counts = {}
    for unit in units:
        counts[unit.group] = counts.get(unit.group, 0) + 1
    if counts != group_sizes:
        wrong = sorted(group for group in set(counts) | set(group_sizes)
                       if counts.get(group, 0) != group_sizes.get(group, 0))
        details = ", ".join(f"{group} {counts.get(group, 0)} of {group_sizes.get(group, 0)}" for group in wrong)
        raise InputError(f"group sizes differ from the placement plan: {details}")


def compare(units, transistors, tolerance_um=TOLERANCE_UM):
    """Return a list of (kind, text) differences between the table and the extracted units."""
    actives = [item for item in transistors if not item.dummy]
    dummies = [item for item in transistors if item.dummy]
    taken = set()
    differences = []

    # match every table unit to the transistor at its gate centre
    for unit in units:
        place = f"unit ({unit.row}, {unit.col}) {unit.group} at ({unit.x_um:.3f}, {unit.y_um:.3f})"
        near = [item for item in actives
                if abs(item.x_um - unit.x_um) <= tolerance_um and abs(item.y_um - unit.y_um) <= tolerance_um]
        free = [item for item in near if item.name not in taken]
        if not free:
            if near:
                why = f"its transistor {near[0].name} is already taken by another row"
            elif any(abs(item.x_um - unit.x_um) <= tolerance_um and abs(item.y_um - unit.y_um) <= tolerance_um
                     for item in dummies):
                why = "only a grounded dummy is there"
            else:
                why = "no transistor there"
            differences.append(("missing", f"{place}: {why}"))
            continue
        item = min(free, key=lambda item: math.hypot(item.x_um - unit.x_um, item.y_um - unit.y_um))
        taken.add(item.name)
        drain = item.drain_net()
        if drain != unit.group:
            differences.append(("drain", f"{place}: drain net {drain}, gate {item.gate}, expected {unit.group}"))

    # report transistors that no row claims
    for item in actives:
        if item.name not in taken:
            differences.append(("extra", f"transistor {item.name} at ({item.x_um:.3f}, {item.y_um:.3f}) "
                                         f"is in no table row (S {item.source}, G {item.gate}, D {item.drain})"))
    return differences


def readback(gds, table, group_sizes=None, top_name=TOP, netlist=None):
    """Compare a layout with its placement table and return the differences."""
    units = read_table(table)
    check_table(units, group_sizes)
    groups = sorted({unit.group for unit in units})
    print(f"readback: table {table} holds {len(units)} units in {len(groups)} groups")

    layout, top = open_layout(gds, top_name)
    print(f"readback: extracting {gds}, top cell {top.name}")
    transistors = extract_transistors(layout, top)
    dummies = sum(item.dummy for item in transistors)
    print(f"readback: {len(transistors)} transistors, {dummies} grounded dummies, "
          f"{len(transistors) - dummies} units")

    # show what the labels named
    names = {item.drain_net() for item in transistors if not item.dummy}
    unlabelled = [group for group in groups if group not in names]
    if unlabelled:
        print(f"readback: no unit drains on {', '.join(unlabelled)}")
    if netlist:
        check_netlist(transistors, netlist)
    else:
        print("readback: no extracted netlist given, so the layout is not compared with one")
    sizes = sorted({(round(item.width_um, 3), round(item.length_um, 3)) for item in transistors})
    print("readback: sizes " + ", ".join(f"W {width} um L {length} um" for width, length in sizes))
    return compare(units, transistors)


def netlist_drains(path):
    """Count the MOS instances of an extracted netlist by the net on their non-ground diffusion."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read the extracted netlist {path}: {error.strerror}") from None
    counts = Counter()
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or len(words) < 6:
            continue
        if not any(word.lower().startswith("sg13_") and word.lower().endswith("mos") for word in words[5:6]):
            continue
        drain, source = words[1], words[3]
        counts[drain if drain != GROUND else source] += 1
    if not counts:
        raise InputError(f"no MOS instance in the extracted netlist {path}")
    return counts


def check_netlist(transistors, path):
    """Refuse a layout whose devices do not match the extracted netlist that the run simulates."""
    drawn = Counter(item.drain_net() if not item.dummy else GROUND for item in transistors)
    extracted = netlist_drains(path)
    if drawn != extracted:
        differing = sorted(net for net in set(drawn) | set(extracted) if drawn[net] != extracted[net])
        raise InputError(f"the layout read is not the one extracted to {path}: device counts differ on "
                         + ", ".join(f"{net} ({drawn[net]} drawn, {extracted[net]} extracted)" for net in differing))
    print(f"readback: device counts on every drain net agree with {path}")


def project_group_sizes():
    sys.path.insert(0, str(ROOT / "layout"))
    from placement import GROUP_SIZES
    return dict(GROUP_SIZES)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the drawn unit array with its placement table.")
    parser.add_argument("--gds", default=str(GDS))
    parser.add_argument("--table", default=str(TABLE))
    parser.add_argument("--top", default=TOP)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"),
                        help="extracted netlist of the same layout (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--any-groups", action="store_true",
                        help="take the group sizes from the table instead of the placement plan")
    arguments = parser.parse_args(argv)

    group_sizes = None if arguments.any_groups else project_group_sizes()
    try:
        differences = readback(arguments.gds, arguments.table, group_sizes, arguments.top, arguments.netlist)
    except InputError as error:
        print(f"readback: cannot run: {error}")
        return 2

    for kind, text in differences:
        print(f"  {kind:8s} {text}")
    print(f"readback: {len(differences)} differences between layout and table")
    print(f"table_differences = {len(differences)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
