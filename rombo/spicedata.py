"""Reading ngspice wrdata tables and raw files."""

import math
import re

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


def read_operating_point(path):
    """Return {node: volts} of the node voltages at the last point of an ASCII raw file, an
    operating point or the end of a DC sweep."""
    with open(path) as handle:
        text = handle.read()
    header, _, body = text.partition("\nValues:\n")
    _, _, listing = header.partition("\nVariables:\n")
    counts = dict(re.findall(r"(?m)^No\. (Variables|Points): (\d+)\s*$", header))
    if not body or not listing or len(counts) != 2:
        raise ValueError(f"{path}: not an ASCII raw file")
    variables = [line.split() for line in listing.strip().split("\n")]
    points = int(counts["Points"])
    if len(variables) != int(counts["Variables"]) or any(len(row) < 3 for row in variables):
        raise ValueError(f"{path}: the variable list does not match its count")
    words = body.split()
    if points < 1 or len(words) != points * (len(variables) + 1):
        raise ValueError(f"{path}: {len(words)} words for {points} points of {len(variables)} variables")
    last = words[-len(variables) - 1:]
    if last[0] != str(points - 1):
        raise ValueError(f"{path}: the last point is numbered {last[0]}, not {points - 1}")
    # a DC sweep's first variable is its swept value, not a node
    sweep = re.search(r"(?m)^Plotname: DC transfer", header) is not None
    result = {}
    for (index, name, kind, *_), word in zip(variables, last[1:]):
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{path}: unparsed value {word} of {name}") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}: non-finite value of {name}")
        node = re.fullmatch(r"v\((.+)\)", name)
        if kind == "voltage" and node and not (sweep and index == "0"):
            result[node[1]] = value
    if not result:
        raise ValueError(f"{path}: no node voltage")
    return result
