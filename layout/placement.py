#!/usr/bin/env python3
# Unit array placement plan

import csv
import sys
from pathlib import Path

import numpy as np

SIZE = 16
HALF = SIZE // 2
CENTRE = (SIZE - 1) / 2

SEGMENTS = [f"t{k}" for k in range(15)]
GROUP_SIZES = {**{name: 16 for name in SEGMENTS}, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "dump": 1}

# b0 and dump hold one mirror image each, so only they may sit off centre
CENTRED = SEGMENTS + ["b3", "b2", "b1"]

FOLDER = Path(__file__).resolve().parent
TABLE = FOLDER / "placement.csv"
ROW_ORDER_TABLE = FOLDER / "placement_row_order.csv"

# Top-right quadrant, array row 15 at the top and column 8 at the left. Every entry is
# mirrored about both centre lines. The quadrant rows and columns of each group come
# from one of the sets {0, 3, 5, 6} and {1, 2, 4, 7} (counted from the centre lines),
# whose squared distances from the centre sum to the same 85 pitch^2. A quadratic
# gradient along x or y therefore shifts every segment equally and leaves no INL, and
# the mirrors cancel the x*y term. Within those sets, segments tk and tk+1 never touch,
# not even at a corner. The column sets alternate along the switching order and the
# row sets nearly do, which keeps a quartic residue from building up. b3 takes the
# positions at 0 and 6, whose squares add up to half of the 85 along x and along y.
# b2 and bx sit where x^2 + y^2 equals the quadrant mean, so a radial gradient leaves
# them alone. bx is the position that is split into b1, b0 and dump.
QUADRANT = """
t3  t10 t0  t11 t6  t13 t5  t8
t7  t12 t14 t9  t4  t1  b3  t2
t1  t4  t2  b2  t12 t7  t9  t14
t13 t6  t8  t5  t10 t3  t11 t0
t9  t2  t12 t1  t14 bx  t7  t4
t11 t0  t6  t3  t8  t5  t13 t10
t5  t8  t10 t13 t0  t11 t3  t6
b3  t14 t4  t7  t2  t9  t1  t12
"""


def quadrant_map():
    """Return the quadrant plan as {(local row, local col): name}, (0, 0) at the array centre."""
    lines = [line.split() for line in QUADRANT.strip().splitlines()]
    if len(lines) != HALF or any(len(line) != HALF for line in lines):
        raise ValueError(f"quadrant plan is not {HALF} x {HALF}")
    return {(HALF - 1 - i, j): name for i, line in enumerate(lines) for j, name in enumerate(line)}


def common_centroid_cells():
    """Return the 256 cells of the common-centroid table as (row, col, group)."""
    cells = []
    for (i, j), name in quadrant_map().items():
        top_right = (HALF + i, HALF + j)
        top_left = (HALF + i, HALF - 1 - j)
        bottom_right = (HALF - 1 - i, HALF + j)
        bottom_left = (HALF - 1 - i, HALF - 1 - j)

        # split the last position, with b1 on the diagonal so it stays centred
        if name == "bx":
            owners = {top_right: "b1", bottom_left: "b1", top_left: "b0", bottom_right: "dump"}
        else:
            owners = {cell: name for cell in (top_right, top_left, bottom_right, bottom_left)}

        cells.extend((row, col, group) for (row, col), group in owners.items())
    return sorted(cells)


def row_order_cells():
    """Return the comparison table: segment k fills row k, the binary group and dump row 15."""
    cells = [(k, col, f"t{k}") for k in range(15) for col in range(SIZE)]
    last_row = ["b3"] * 8 + ["b2"] * 4 + ["b1"] * 2 + ["b0", "dump"]
    cells.extend((SIZE - 1, col, group) for col, group in enumerate(last_row))
    return cells


def write_table(path, cells):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["row", "col", "group"])
        writer.writerows(sorted(cells))


def read_table(path):
    """Read a placement table as (row, col, group) tuples. Raise ValueError on a bad line."""
    path = Path(path)
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header[:3]] != ["row", "col", "group"]:
            raise ValueError(f"{path}: header must begin with row,col,group, found {header}")

        cells = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                row, col = int(fields[0]), int(fields[1])
            except ValueError:
                raise ValueError(f"{path}:{number}: row and col must be integers, found {fields[:2]}") from None
            cells.append((row, col, fields[2].strip()))
    return cells


def centroid_offsets(cells):
    """Return {group: (dx, dy)}, the offset of each group's centroid from the array centre in pitches."""
    offsets = {}
    for group in GROUP_SIZES:
        rows = [row for row, _, name in cells if name == group]
        cols = [col for _, col, name in cells if name == group]
        if rows:
            offsets[group] = (float(np.mean(cols)) - CENTRE, float(np.mean(rows)) - CENTRE)
    return offsets


def check_table(cells, common_centroid=True):
    """Return a list of faults of a table, empty when it holds."""
    faults = []

    # check range and single use of every cell
    seen = {}
    for row, col, group in cells:
        if not (0 <= row < SIZE and 0 <= col < SIZE):
            faults.append(f"cell ({row}, {col}) of {group} lies outside the array")
        elif (row, col) in seen:
            faults.append(f"cell ({row}, {col}) is used by {seen[(row, col)]} and {group}")
        else:
            seen[(row, col)] = group
    if len(seen) != SIZE * SIZE:
        faults.append(f"{len(seen)} distinct cells in the array, expected {SIZE * SIZE}")

    # check group names and counts
    for group in sorted({name for _, _, name in cells} - set(GROUP_SIZES)):
        faults.append(f"unknown group {group}")
    for group, size in GROUP_SIZES.items():
        count = sum(1 for _, _, name in cells if name == group)
        if count != size:
            faults.append(f"{group} has {count} units, expected {size}")

    if not common_centroid:
        return faults

    # check the centroids
    for group, (dx, dy) in centroid_offsets(cells).items():
        if group in CENTRED and max(abs(dx), abs(dy)) > 1e-9:
            faults.append(f"{group} centroid is off centre by ({dx:+.3f}, {dy:+.3f}) pitches")

    # check sub-quadrants of each segment in the top-right quadrant
    for group in SEGMENTS:
        quarter = [(row, col) for row, col, name in cells if name == group and row >= HALF and col >= HALF]
        corners = {((row - HALF) // 4, (col - HALF) // 4) for row, col in quarter}
        if len(quarter) != 4 or len(corners) != 4:
            faults.append(f"{group} does not take one cell in each 4 x 4 sub-quadrant of the top-right quadrant")
    return faults


def report(title, cells, common_centroid):
    print(f"{title}: centroid offset from the array centre, in unit pitches (x, y)")
    for group, (dx, dy) in centroid_offsets(cells).items():
        print(f"  {group:5s} {dx:+7.3f} {dy:+7.3f}")
    faults = check_table(cells, common_centroid)
    for fault in faults:
        print(f"  FAULT {fault}")
    return faults


def main():
    plans = [
        (TABLE, common_centroid_cells(), True),
        (ROW_ORDER_TABLE, row_order_cells(), False),
    ]

    faults = []
    for path, cells, common_centroid in plans:
        faults += report(path.name, cells, common_centroid)
    if faults:
        print(f"placement plan fails with {len(faults)} faults, tables not written")
        return 1

    # The layout script writes the common-centroid table with the drawn coordinates,
    # so only the row-order table is written here.
    write_table(ROW_ORDER_TABLE, row_order_cells())
    if read_table(ROW_ORDER_TABLE) != sorted(row_order_cells()):
        print(f"{ROW_ORDER_TABLE} does not read back as written")
        return 1
    print(f"wrote {ROW_ORDER_TABLE} ({len(row_order_cells())} units)")
    print(f"{TABLE.name} is written by layout/unit_array.py")
    return 0


if __name__ == "__main__":
    sys.exit(main())
