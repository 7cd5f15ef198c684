#!/usr/bin/env python3
# Unit array layout

import argparse
import csv
import os
import sys
from collections import defaultdict, namedtuple
from pathlib import Path

import klayout.db as db

FOLDER = Path(__file__).resolve().parent
ROOT = FOLDER.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(FOLDER))

import vssa_mesh  # noqa: E402
from array_netlist import PORTS, cell_name, ring_cells  # noqa: E402
from dash_steer.metal import SHEET_OHM  # noqa: E402
from placement import SEGMENTS, SIZE, TABLE, check_table, common_centroid_cells  # noqa: E402

GDS = ROOT / "build" / "gds" / "unit_array.gds"
CELL = "unit_array"

# kit layers (layer, datatype), from the kit's sg13g2.lyp
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "ThickGateOx": (44, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
}
PIN_DATATYPE = 2
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")
VIAS = ("Via1", "Via2", "Via3")
CUT, VIA = 0.16, 0.19

UNIT_AMPS = 10e-6
RISE_BUDGET_MV = 0.75

# The vssa pins are Metal2 straps along the top and bottom of the ring. Each must carry
# the whole array current twice over at the Metal2 limit of 2 mA/um for 11 years at
# 105 C (SG13G2 Process Specification, section 2.15), in case the macro joins one side.
PIN_LAYER, PIN_WIDTH = "Metal2", 3.0
PIN_MA_PER_UM = 2.0
PIN_MARGIN = 2.0

# typical resistance of one Via1 cut, from Magic's extraction file for the kit
VIA1_OHM = 9.0

# Pitches in um. The shared source is as wide as two drains and the gap between
# neighbouring pairs, so the poly pitch is the same inside a pair and across pairs.
WIDTH, LENGTH = 5.0, 2.0
DRAIN, PAIR_GAP = 0.4, 0.4
SOURCE = 2 * DRAIN + PAIR_GAP
POLY_PITCH = LENGTH + SOURCE
PAIR_PITCH = 2 * POLY_PITCH
ROW_PITCH = 7.2
PAIRS = SIZE // 2 + 1
CENTRE = (SIZE - 1) / 2

# Row frame, y in um with the channel from 0 to WIDTH. Rows above the centre line are
# drawn mirrored about ROW_MIDDLE, so the two halves meet gate bus to gate bus.
ROW_MIDDLE = 2.25
RAIL_Y = (-1.15, -0.35)
TAP_Y = (-0.95, -0.55)
POLY_Y = (-0.25, 5.55)
STRIP_Y = (0.1, 4.9)
GATE_CUT_Y = 5.25
GATE_RAIL_Y = (5.2, 5.6)
VBIAS_TRACK_Y = (5.25, 5.55)
CUT_Y = [0.21 + 0.34 * i for i in range(14)]
VIA1_Y = [0.5 + 0.57 * i for i in range(8)]
TRACK_Y = [WIDTH / 2 + 0.52 * (k - 4) for k in range(9)]
TRACK_WIDTH = 0.3

# Pair frame, x in um from the centre of the shared source
GATE_X = (SOURCE / 2, SOURCE / 2 + LENGTH)
DRAIN_CUT_X = GATE_X[1] + 0.14 + CUT / 2
ACTIV_X = GATE_X[1] + DRAIN
SOURCE_STRIP, STRAP = 0.5, 1.2

# Array frame, origin at the array centre
ARRAY_X = (PAIRS - 1) / 2 * PAIR_PITCH + ACTIV_X
ARRAY_Y = (SIZE / 2 + 1) * ROW_PITCH
RING_ACTIV, RING_METAL = 0.6, 1.0
RING_X = ARRAY_X + 1.0 + RING_ACTIV / 2
RING_Y = ARRAY_Y + 0.4 + RING_ACTIV / 2
RING_OUTER = RING_X + RING_METAL / 2
TOP = RING_Y + RING_METAL / 2
TRUNK_PITCH, TRUNK_WIDTH = 0.6, 0.3
TRUNKS = ["vbias"] + SEGMENTS + ["b3", "b2", "b1", "b0", "dump"]
TRUNK_X = {net: RING_OUTER + 1.0 + TRUNK_PITCH * i for i, net in enumerate(TRUNKS)}

Device = namedtuple("Device", "name row col drain gate x drain_left")
Chain = namedtuple("Chain", "row nets devices")


# Chain plan


def device(row, col, groups, drain_left):
    unit = (row, col) in groups
    name = f"{'xu' if unit else 'xd'}_r{cell_name(row)}_c{cell_name(col)}"
    return Device(name, row, col, groups.get((row, col), "vssa"), "vbias" if unit else "vssa",
                  round(POLY_PITCH * (col - CENTRE), 6), drain_left)


def plan_chains(cells):
    """Return one D-G-S-G-D chain a pair, with the dummies of columns -1 and 16 closing every row."""
    groups = {(row, col): group for row, col, group in cells}
    chains = []
    for row in range(-1, SIZE + 1):
        for pair in range(PAIRS):
            left = device(row, 2 * pair - 1, groups, drain_left=True)
            right = device(row, 2 * pair, groups, drain_left=False)
            chains.append(Chain(row, (left.drain, "vssa", right.drain), (left, right)))
    return chains


def check_plan(chains, cells):
    """Return the faults of a chain plan, empty when it holds."""
    faults = []
    devices = [item for chain in chains for item in chain.devices]

    # check every unit and dummy once
    units = sorted((item.row, item.col, item.drain) for item in devices if item.name.startswith("xu_"))
    if units != sorted(cells):
        faults.append(f"the chains hold {len(units)} units that differ from the placement's {len(cells)}")
    dummies = sorted((item.row, item.col) for item in devices if item.name.startswith("xd_"))
    if dummies != sorted(ring_cells()):
        faults.append(f"the chains hold {len(dummies)} dummies that differ from the ring of {len(ring_cells())}")

    # check one poly pitch everywhere
    rows = defaultdict(list)
    for item in devices:
        rows[item.row].append(item.x)
    columns = [round(POLY_PITCH * (col - CENTRE), 6) for col in range(-1, SIZE + 1)]
    for row, xs in sorted(rows.items()):
        if sorted(xs) != columns:
            faults.append(f"row {row} has its gates off the {POLY_PITCH:.2f} um poly pitch")
    for chain in chains:
        if {round(b.x - a.x, 6) for a, b in zip(chain.devices, chain.devices[1:])} - {round(POLY_PITCH, 6)}:
            faults.append(f"a chain of row {chain.row} is not at the poly pitch")

    # check the drain and source of every gate
    for chain in chains:
        if len(chain.nets) != len(chain.devices) + 1:
            faults.append(f"a chain of row {chain.row} has {len(chain.nets)} diffusions for {len(chain.devices)} gates")
            continue
        drains = defaultdict(set)
        for index, item in enumerate(chain.devices):
            drain, source = (index, index + 1) if item.drain_left else (index + 1, index)
            drains[drain].add(item.drain)
            if chain.nets[drain] != item.drain:
                faults.append(f"{item.name} has its drain on {chain.nets[drain]}, not {item.drain}")
            if chain.nets[source] != "vssa":
                faults.append(f"{item.name} has its source on {chain.nets[source]}, not vssa")
            if item.name.startswith("xd_") and (item.drain, item.gate) != ("vssa", "vssa"):
                faults.append(f"dummy {item.name} is not grounded")
        for nets in drains.values():
            if len(nets) > 1:
                faults.append(f"row {chain.row} shares a drain diffusion between {', '.join(sorted(nets))}")
    return faults


def print_plan(chains):
    print("diffusion chains, drain|source|drain of each pair from the left")
    for row in range(SIZE, -2, -1):
        print(f"  row {row:3d}  " + "  ".join("|".join(chain.nets) for chain in chains if chain.row == row))


# Drawing


class Drawing:
    """Boxes in um by layer and net, in the array frame."""

    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []
        self.grounds = []

    def add(self, layer, net, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.boxes[layer, net].append(tuple(round(edge, 6) for edge in box))

    def square(self, layer, net, x, y, size):
        self.add(layer, net, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Row:
    """Draws in the frame of one row."""

    def __init__(self, drawing, row):
        self.drawing = drawing
        self.centre = (row - CENTRE) * ROW_PITCH
        self.sense = 1 if row < SIZE / 2 else -1

    def y(self, local):
        return self.centre + self.sense * (local - ROW_MIDDLE)

    def add(self, layer, net, x1, y1, x2, y2):
        self.drawing.add(layer, net, x1, self.y(y1), x2, self.y(y2))

    def square(self, layer, net, x, y, size):
        self.drawing.square(layer, net, x, self.y(y), size)


def pair_centre(pair):
    return (pair - (PAIRS - 1) / 2) * PAIR_PITCH


def square_box(x, y, size):
    return (x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def drain_route(x_cut, track_y):
    """Return a unit's drain route: Metal1 and Metal2 strips up the drain, Via1 between them, Via2 onto its line."""
    strip = (x_cut - CUT / 2 - 0.05, STRIP_Y[0], x_cut + CUT / 2 + 0.05, STRIP_Y[1])
    route = [("Metal1", strip), ("Metal2", strip)]
    route += [("Via1", square_box(x_cut, y, VIA)) for y in VIA1_Y]
    return route + [("Via2", square_box(x_cut, track_y, VIA))]


def route_size(route):
    """Return the metal length of a route in um (the long side of each metal box) and its via count."""
    metal = sum(max(box[2] - box[0], box[3] - box[1]) for layer, box in route if layer in METALS)
    return round(metal, 6), sum(1 for layer, _ in route if layer in VIAS)


def draw_chain(row, chain, tracks, routes):
    x0 = sum(item.x for item in chain.devices) / 2
    row.add("Activ", None, x0 - ACTIV_X, 0, x0 + ACTIV_X, WIDTH)

    for side, item in zip((-1, 1), chain.devices):
        # draw the gate and its contacts above the channel
        gate = sorted((x0 + side * GATE_X[0], x0 + side * GATE_X[1]))
        row.add("GatPoly", item.gate, gate[0], POLY_Y[0], gate[1], POLY_Y[1])
        for i in range(5):
            row.square("Cont", item.gate, gate[0] + 0.28 + 0.36 * i, GATE_CUT_Y + CUT / 2, CUT)

        # contact the drain
        x_cut = x0 + side * DRAIN_CUT_X
        for y in CUT_Y:
            row.square("Cont", item.drain, x_cut, y + CUT / 2, CUT)

        # route a unit drain up to its group line
        if item.name.startswith("xu_"):
            routes[item.name] = drain_route(x_cut, TRACK_Y[tracks[item.drain]])
            for layer, box in routes[item.name]:
                row.add(layer, item.drain, *box)
            continue

        # tie a dummy drain to the rail, and its gate too outside the dummy rows
        strip = (x_cut - CUT / 2 - 0.05, x_cut + CUT / 2 + 0.05)
        row.add("Metal1", "vssa", strip[0], RAIL_Y[0], strip[1], GATE_RAIL_Y[1])
        if 0 <= chain.row < SIZE:
            row.add("Metal1", "vssa", min(strip[0], gate[0]), GATE_RAIL_Y[0], max(strip[1], gate[1]), GATE_RAIL_Y[1])

    # take the shared source down to the rail and up to its strap
    for y in CUT_Y:
        row.square("Cont", "vssa", x0, y + CUT / 2, CUT)
    row.add("Metal1", "vssa", x0 - SOURCE_STRIP, RAIL_Y[0], x0 + SOURCE_STRIP, STRIP_Y[1])
    for y in VIA1_Y:
        for dx in (-0.25, 0.25):
            row.square("Via1", "vssa", x0 + dx, y, VIA)
    for dx in (-0.8, 0, 0.8):
        row.square("Via1", "vssa", x0 + dx, sum(RAIL_Y) / 2, VIA)


def draw_row(drawing, row_index, chains, tracks, routes):
    row = Row(drawing, row_index)

    # tie the substrate under the vssa rail
    row.add("Activ", "vssa", -ARRAY_X, TAP_Y[0], ARRAY_X, TAP_Y[1])
    row.add("pSD", None, -ARRAY_X - 0.05, TAP_Y[0] - 0.05, ARRAY_X + 0.05, TAP_Y[1] + 0.05)
    count = int((2 * ARRAY_X - 0.4) / 0.8) + 1
    for i in range(count):
        row.square("Cont", "vssa", 0.8 * (i - (count - 1) / 2), sum(TAP_Y) / 2, CUT)
    row.add("Metal1", "vssa", -RING_OUTER, RAIL_Y[0], RING_OUTER, RAIL_Y[1])

    for chain in chains:
        draw_chain(row, chain, tracks, routes)
    if not 0 <= row_index < SIZE:
        row.add("Metal1", "vssa", -RING_OUTER, GATE_RAIL_Y[0], RING_OUTER, GATE_RAIL_Y[1])
        return

    # run the vbias gate bus and lift it to Metal3 between the pairs
    first = pair_centre(0) + GATE_X[0]
    row.add("Metal1", "vbias", first, GATE_RAIL_Y[0], -first, GATE_RAIL_Y[1])
    middle = sum(GATE_RAIL_Y) / 2
    for pair in range(PAIRS - 1):
        x = pair_centre(pair) + PAIR_PITCH / 2
        outward = 0.2 if x > 0 else -0.2
        row.square("Via1", "vbias", x + outward, middle, VIA)
        row.add("Metal2", "vbias", x - 0.35, VBIAS_TRACK_Y[0], x + 0.35, VBIAS_TRACK_Y[1])
        row.square("Via2", "vbias", x - outward, middle, VIA)

    # run the lines across the array onto their trunks on both sides
    lines = [("vbias", VBIAS_TRACK_Y)]
    lines += [(net, (TRACK_Y[k] - TRACK_WIDTH / 2, TRACK_Y[k] + TRACK_WIDTH / 2)) for net, k in tracks.items()]
    end = TRUNK_X[TRUNKS[-1]] + TRUNK_WIDTH / 2 + 0.1
    for net, (y1, y2) in lines:
        row.add("Metal3", net, -end, y1, end, y2)
        for side in (-1, 1):
            row.square("Via3", net, side * TRUNK_X[net], (y1 + y2) / 2, VIA)


def assign_tracks(cells):
    """Return {row: {group: track}}, the lower rows in order of first column and the upper rows mirrored."""
    groups = {(row, col): group for row, col, group in cells}
    tracks = {}
    for row in range(SIZE // 2):
        order = list(dict.fromkeys(groups[row, col] for col in range(SIZE)))
        if len(order) > len(TRACK_Y):
            raise ValueError(f"row {row} needs {len(order)} group lines, only {len(TRACK_Y)} fit")
        tracks[row] = {group: k for k, group in enumerate(order)}
        mirror = {}
        for col in range(SIZE):
            track = tracks[row][groups[row, col]]
            if mirror.setdefault(groups[SIZE - 1 - row, col], track) != track:
                raise ValueError(f"row {SIZE - 1 - row} cannot mirror the lines of row {row}")
        tracks[SIZE - 1 - row] = mirror
    return tracks


def ring_boxes(width):
    x, y, w = RING_X, RING_Y, width / 2
    return [(-x - w, -y - w, x + w, -y + w), (-x - w, y - w, x + w, y + w),
            (-x - w, -y + w, -x + w, y - w), (x - w, -y + w, x + w, y - w)]


def ring_points(step):
    across, along = int(2 * RING_X / step) + 1, int(2 * RING_Y / step) - 1
    points = [(step * (i - (across - 1) / 2), side * RING_Y) for i in range(across) for side in (-1, 1)]
    return points + [(side * RING_X, step * (i - (along - 1) / 2)) for i in range(along) for side in (-1, 1)]


def pin_boxes():
    """Return the vssa pin straps, bottom and top, each over the ring side and outward from it."""
    inner, outer = TOP - RING_METAL, TOP - RING_METAL + PIN_WIDTH
    return [(-RING_OUTER, -outer, RING_OUTER, -inner), (-RING_OUTER, inner, RING_OUTER, outer)]


def draw_frame(drawing):
    # draw the guard ring
    widths = {"Activ": RING_ACTIV, "pSD": RING_ACTIV + 0.1, "Metal1": RING_METAL, "Metal2": RING_METAL}
    for layer, width in widths.items():
        for box in ring_boxes(width):
            drawing.add(layer, None if layer == "pSD" else "vssa", *box)
    for layer, size, step in (("Cont", CUT, 0.4), ("Via1", VIA, 0.6)):
        for x, y in ring_points(step):
            drawing.square(layer, "vssa", x, y, size)

    # strap every shared source column into the ring
    for pair in range(PAIRS):
        drawing.add("Metal2", "vssa", pair_centre(pair) - STRAP, -TOP, pair_centre(pair) + STRAP, TOP)

    # cover it all with thick gate oxide, its edge far from every device
    drawing.add("ThickGateOx", None, -RING_X - 0.7, -RING_Y - 0.7, RING_X + 0.7, RING_Y + 0.7)

    # draw the trunks and label the ports at the top
    for net, x in TRUNK_X.items():
        for side in (-1, 1):
            drawing.add("Metal4", net, side * x - TRUNK_WIDTH / 2, -TOP, side * x + TRUNK_WIDTH / 2, TOP)
        drawing.labels.append(("Metal4", net, (-x - TRUNK_WIDTH / 2, TOP - 0.6, -x + TRUNK_WIDTH / 2, TOP)))

    # draw the vssa pins, the only metal held at 0 V in the mesh
    for box in pin_boxes():
        drawing.add(PIN_LAYER, "vssa", *box)
        drawing.labels.append((PIN_LAYER, "vssa", box))
        drawing.grounds.append((PIN_LAYER, box))


def draw(cells, chains):
    drawing, routes = Drawing(), {}
    tracks = assign_tracks(cells)
    for row in range(-1, SIZE + 1):
        draw_row(drawing, row, [chain for chain in chains if chain.row == row], tracks.get(row, {}), routes)
    draw_frame(drawing)
    return drawing, routes


# Checks of the drawing


def check_drain_routes(routes):
    """Return the faults of the drain routes, empty when every unit has the same metal length and via count."""
    sizes = {name: route_size(route) for name, route in routes.items()}
    if not sizes:
        return ["no drain routes"]
    common = max(set(sizes.values()), key=list(sizes.values()).count)
    return [f"{name} has {metal:.3f} um of drain metal and {cuts} vias, the others {common[0]:.3f} um and {common[1]}"
            for name, (metal, cuts) in sorted(sizes.items()) if (metal, cuts) != common]


def region(boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.DBox(*box).to_itype(0.001))
    return result.merged()


def check_mirrors(drawing, nets):
    """Return a fault for each net and layer whose shapes are not mirrored about both centre lines."""
    faults = []
    for net in nets:
        for layer in METALS + VIAS:
            shapes = region(drawing.boxes[layer, net])
            for flip, axis in ((db.Trans.M0, "x"), (db.Trans.M90, "y")):
                if not (shapes ^ shapes.transformed(db.Trans(flip, 0, 0))).is_empty():
                    faults.append(f"{net} {layer} is not mirrored about the {axis} axis")
    return faults


def check_vssa_pins(drawing, array_amps):
    """Return the faults of the vssa pins, empty when full-length pins on two opposite sides are the only grounds."""
    pins = [(layer, box) for layer, net, box in drawing.labels if net == "vssa"]
    faults = []
    for layer, box in pins:
        width = min(box[2] - box[0], box[3] - box[1])
        if layer != PIN_LAYER or width * PIN_MA_PER_UM * 1e-3 < PIN_MARGIN * array_amps:
            faults.append(f"vssa pin {layer} {box} is {width:.2f} um wide, it must be {PIN_LAYER} carrying "
                          f"{PIN_MARGIN:g} x {array_amps * 1e3:.2f} mA at {PIN_MA_PER_UM:g} mA/um")

    # find the sides that a pin spans from corner to corner of the ring
    sides = set()
    for _, (x1, y1, x2, y2) in pins:
        if x1 <= -RING_X and x2 >= RING_X:
            sides.add("top" if y1 + y2 > 0 else "bottom")
        if y1 <= -RING_Y and y2 >= RING_Y:
            sides.add("right" if x1 + x2 > 0 else "left")
    if not ({"top", "bottom"} <= sides or {"left", "right"} <= sides):
        faults.append(f"vssa pins span only the {', '.join(sorted(sides)) or 'no'} side, not two opposite sides")
    if sorted(drawing.grounds) != sorted(pins):
        faults.append("the mesh holds metal other than the vssa pins at 0 V")
    return faults


def source_rises(drawing, chains):
    """Return {unit name: source rise in V} at 27 C, each unit sinking UNIT_AMPS into its source contacts."""
    # Only the pins are held at 0 V, so the ring and straps take their rise from the mesh.
    # The bias replica's source must join vssa at the pins too, which makes each rise the
    # offset between a unit's source and the replica's.
    metal = {layer: drawing.boxes[layer, "vssa"] for layer in ("Metal1", "Metal2")}
    vias = [("Metal1", "Metal2", box, VIA1_OHM) for box in drawing.boxes["Via1", "vssa"]]
    names, loads = [], []
    for chain in chains:
        row = Row(None, chain.row)
        x0 = sum(item.x for item in chain.devices) / 2
        y1, y2 = sorted((row.y(CUT_Y[0]), row.y(CUT_Y[-1] + CUT)))
        for item in chain.devices:
            if item.name.startswith("xu_"):
                names.append(item.name)
                loads.append(("Metal1", (x0 - CUT / 2, y1, x0 + CUT / 2, y2), UNIT_AMPS))
    rises = vssa_mesh.solve(metal, SHEET_OHM, vias, loads, drawing.grounds, max_step=0.5)
    return dict(zip(names, rises))


# Output


def write_gds(drawing, path, offset):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(CELL)
    move = db.DVector(*offset)
    for (layer, _), boxes in drawing.boxes.items():
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region(boxes).moved(move.to_p().to_itype(layout.dbu)))
    for layer, net, box in drawing.labels:
        pin = cell.shapes(layout.layer(LAYERS[layer][0], PIN_DATATYPE))
        shifted = db.DBox(*box).moved(move)
        pin.insert(shifted)
        pin.insert(db.DText(net, db.DTrans(shifted.center().to_v())))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def write_table(path, cells, chains, rises, offset):
    names = {(item.row, item.col): item for chain in chains for item in chain.devices}
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "col", "group", "x_um", "y_um", "source_rise_mv"])
        for row, col, group in sorted(cells):
            item = names[row, col]
            x, y = item.x + offset[0], Row(None, row).y(WIDTH / 2) + offset[1]
            writer.writerow([row, col, group, f"{x:.3f}", f"{y:.3f}", f"{rises[item.name] * 1e3:.4f}"])


def write_png(gds, path):
    import klayout.lay as lay

    properties = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    if not properties.exists():
        raise FileNotFoundError(f"{properties} is missing")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 560, 850)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the unit array and write its placement table")
    parser.add_argument("--gds", type=Path, default=GDS)
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--png", type=Path, help="also write a picture of the layout")
    args = parser.parse_args(argv)

    # plan and check the diffusion chains
    cells = common_centroid_cells()
    chains = plan_chains(cells)
    faults = check_table(cells) + check_plan(chains, cells)
    print_plan(chains)
    if faults:
        for fault in faults:
            print(f"FAULT {fault}")
        print("the chain plan fails, nothing written")
        return 1
    print(f"chain plan holds: {len(chains)} chains, {len(cells)} units, {len(ring_cells())} dummies, "
          f"poly pitch {POLY_PITCH:.2f} um")

    # route, then check the drains, mirrors and labels
    drawing, routes = draw(cells, chains)
    groups = {item.name: item.drain for chain in chains for item in chain.devices}
    print("drain metal length and via count of every unit")
    for name, route in sorted(routes.items()):
        metal, cuts = route_size(route)
        print(f"  {name}  {groups[name]:5s} {metal:.3f} um  {cuts} vias")
    faults = check_drain_routes(routes) + check_mirrors(drawing, SEGMENTS + ["b3", "b2", "vbias"])
    if len(routes) != len(cells):
        faults.append(f"{len(routes)} drain routes for {len(cells)} units")
    labels = sorted({net for _, net, _ in drawing.labels})
    if labels != sorted(PORTS):
        faults.append(f"labels {labels} differ from the ports {sorted(PORTS)}")
    faults += check_vssa_pins(drawing, len(cells) * UNIT_AMPS)

    # solve the source rise from the pins
    for box in pin_boxes():
        print(f"vssa pin on {PIN_LAYER}, {box[2] - box[0]:.2f} um by {box[3] - box[1]:.2f} um "
              f"at y {(box[1] + box[3]) / 2:+.2f} um, held at 0 V")
    rises = source_rises(drawing, chains)
    mean, worst = 1e3 * sum(rises.values()) / len(rises), 1e3 * max(rises.values())
    print(f"source rise at 27 C: mean {mean:.4f} mV, largest {worst:.4f} mV, budget {RISE_BUDGET_MV} mV mean")
    if mean > RISE_BUDGET_MV:
        faults.append(f"mean source rise {mean:.4f} mV is over the {RISE_BUDGET_MV} mV budget")
    for fault in faults:
        print(f"FAULT {fault}")
    if faults:
        print(f"the drawing fails with {len(faults)} faults, nothing written")
        return 1

    # write the layout and the table with the lower left corner at the origin
    edges = [box for boxes in drawing.boxes.values() for box in boxes]
    offset = (-min(box[0] for box in edges), -min(box[1] for box in edges))
    write_gds(drawing, args.gds, offset)
    write_table(args.table, cells, chains, rises, offset)
    print(f"wrote {args.gds} ({2 * offset[0]:.2f} x {2 * offset[1]:.2f} um) and {args.table}")
    if args.png:
        write_png(args.gds, args.png)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
