"""Reading ngspice wrdata tables."""

import numpy as np


def read_wrdata(path):
    """Return {vector name: array} from a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")

    names = lines[0]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated column names {names}")
    try:
        rows = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path}: non-finite value")
    if np.any(np.diff(rows[:, 0]) < 0):
        raise ValueError(f"{path}: first column is not monotonic")
    return {name: rows[:, index] for index, name in enumerate(names)}
