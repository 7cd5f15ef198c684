"""Tables written by ngspice wrdata."""

import os
from pathlib import Path

import numpy as np


def read_table(path, columns):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays holding the scale (the first column, under
    its own name, first in the dict) and each requested column.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line.split() for line in text.splitlines()]
    lines = [(number, fields) for number, fields in enumerate(lines, 1) if fields]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # find the columns
    _, names = lines[0]
    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} (has {' '.join(names)})")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column name in header")
    if len(lines) < 2:
        raise ValueError(f"{path}: header but no data")

    # parse the rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: non-finite value in {' '.join(fields)}")
        rows.append(row)
    data = np.array(rows)

    wanted = [names[0]] + [name for name in columns if name != names[0]]
    return {name: data[:, names.index(name)].copy() for name in wanted}


def run_file(name):
    """Return the path of a file in the sign-off run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set")
    return Path(folder) / name
