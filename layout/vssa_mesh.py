# Resistor mesh of a drawn supply net

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import spsolve

# stands in for a cut given as 0 ohm
IDEAL_SIEMENS = 1e4


def grid_lines(edges, max_step):
    """Return sorted grid lines through every edge, with no step longer than max_step."""
    edges = np.unique(np.round(np.asarray(edges, dtype=float), 6))
    lines = [edges[0]]
    for low, high in zip(edges[:-1], edges[1:]):
        steps = max(1, int(np.ceil((high - low) / max_step - 1e-9)))
        lines.extend(np.linspace(low, high, steps + 1)[1:])
    return np.array(lines)


def box_span(lines, low, high):
    """Return the index range of the grid cells that a box edge pair covers."""
    return int(np.searchsorted(lines, low - 1e-6)), int(np.searchsorted(lines, high - 1e-6))


def solve(metal, sheet_ohm, vias, loads, grounds, max_step=1.0):
    """Solve the node voltages of a net drawn as boxes and return the mean voltage at each load.

    metal: {layer: [(x1, y1, x2, y2), ...]} in um; sheet_ohm: {layer: ohm per square};
    vias: [(lower layer, upper layer, box, ohm)], one entry a cut; loads: [(layer, box,
    amperes)], current flowing into the net; grounds: [(layer, box)] held at 0 V. Raises
    ValueError when a load has no path to ground or lies off the metal.
    """
    layers = sorted(metal)
    boxes = [box for layer in layers for box in metal[layer]]
    boxes += [box for _, _, box, _ in vias] + [box for _, box, _ in loads] + [box for _, box in grounds]
    xs = grid_lines([edge for box in boxes for edge in (box[0], box[2])], max_step)
    ys = grid_lines([edge for box in boxes for edge in (box[1], box[3])], max_step)
    dx, dy = np.diff(xs), np.diff(ys)
    shape = (len(dx), len(dy))

    def cells(box):
        (i1, i2), (j1, j2) = box_span(xs, box[0], box[2]), box_span(ys, box[1], box[3])
        return slice(i1, i2), slice(j1, j2)

    # number the covered cells of each layer
    index = {}
    count = 0
    for layer in layers:
        covered = np.zeros(shape, dtype=bool)
        for box in metal[layer]:
            covered[cells(box)] = True
        numbers = np.full(shape, -1)
        numbers[covered] = np.arange(count, count + covered.sum())
        count += int(covered.sum())
        index[layer] = numbers

    # join neighbours within a layer
    rows, cols, values = [], [], []

    def join(first, second, conductance):
        keep = (first >= 0) & (second >= 0)
        rows.append(first[keep])
        cols.append(second[keep])
        values.append(np.broadcast_to(conductance, first.shape)[keep])

    for layer in layers:
        numbers, sheet = index[layer], sheet_ohm[layer]
        along_x = sheet * (dx[:-1, None] + dx[1:, None]) / 2 / dy[None, :]
        along_y = sheet * (dy[None, :-1] + dy[None, 1:]) / 2 / dx[:, None]
        join(numbers[:-1, :], numbers[1:, :], 1 / along_x)
        join(numbers[:, :-1], numbers[:, 1:], 1 / along_y)

    # join layers through the cuts, each cell taking its share of the cut's area
    for lower, upper, box, ohm in vias:
        span = cells(box)
        share = (dx[span[0], None] * dy[None, span[1]]).ravel()
        siemens = IDEAL_SIEMENS if ohm == 0 else 1 / ohm
        join(index[lower][span].ravel(), index[upper][span].ravel(), siemens * share / share.sum())

    # assemble the nodal conductance matrix
    first, second, conductance = np.concatenate(rows), np.concatenate(cols), np.concatenate(values)
    pairs = (np.concatenate([first, second]), np.concatenate([second, first]))
    matrix = coo_matrix((-np.concatenate([conductance, conductance]), pairs), shape=(count, count)).tocsr()
    diagonal = -np.asarray(matrix.sum(axis=1)).ravel()
    matrix = matrix + coo_matrix((diagonal, (np.arange(count), np.arange(count))), shape=(count, count)).tocsr()

    # inject the loads, area-weighted over their cells
    current = np.zeros(count)
    load_cells = []
    for layer, box, amperes in loads:
        span = cells(box)
        numbers = index[layer][span]
        area = dx[span[0], None] * dy[None, span[1]]
        keep = numbers >= 0
        if not keep.any():
            raise ValueError(f"load at {box} lies off the {layer} metal")
        weight = area[keep] / area[keep].sum()
        np.add.at(current, numbers[keep], amperes * weight)
        load_cells.append((numbers[keep], weight))

    # hold the ground cells at 0 V
    grounded = np.zeros(count, dtype=bool)
    for layer, box in grounds:
        numbers = index[layer][cells(box)]
        grounded[numbers[numbers >= 0]] = True
    if not grounded.any():
        raise ValueError("no metal lies under a ground")

    # refuse a load whose metal has no path to ground
    _, component = connected_components(matrix, directed=False)
    reached = set(component[grounded])
    for numbers, _ in load_cells:
        if component[numbers[0]] not in reached:
            raise ValueError("a load has no path to ground")

    free = ~grounded & np.isin(component, list(reached))
    voltage = np.zeros(count)
    voltage[free] = spsolve(matrix[free][:, free].tocsc(), current[free])
    return np.array([float(voltage[numbers] @ weight) for numbers, weight in load_cells])
