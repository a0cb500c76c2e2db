"""Shares of the channel's input-referred noise, by device, from the integrated noise that the
amp_noise deck writes and the cells that it simulated."""

import os
import re
import sys

SPLIT = "noise_split.raw"
CELLS = "cells.spice"
TABLE = "noise_split.txt"

# integrated input noise of one generator, as ngspice names it
VECTOR = re.compile(r"^v\(inoise_total_(.+)\)$")

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}


class SplitError(Exception):
    pass


def read_raw(path):
    """Return {vector name: value} from an ascii raw file of one point."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise SplitError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise SplitError(f"{path}: {points} points, one expected")

    names = []
    for line in lines[start:start + count]:
        fields = line.split("\t")
        if len(fields) < 3:
            raise SplitError(f"{path}: unparsed variable line '{line}'")
        names.append(fields[2])
    values = []
    for line in lines[values_at:]:
        fields = line.split()
        if fields:
            try:
                values.append(float(fields[-1]))
            except ValueError:
                raise SplitError(f"{path}: unparsed value '{line}'") from None
    if len(values) != count:
        raise SplitError(f"{path}: {len(values)} values for {count} variables")
    return dict(zip(names, values))


def device_shares(vectors):
    """Input-referred noise power (V2) of each instance, and the total, from the integrated vectors.

    ngspice gives each noise generator and each device's sum of them. A device's sum is the name that
    its generators extend with an underscore. Its instance is the path between the element's own
    letter and its name inside the kit's subcircuit (n.xbias.x4.nsg13_hv_nmos is xbias.x4)."""
    if "v(inoise_total)" not in vectors:
        raise SplitError("no inoise_total among the vectors")
    total = vectors["v(inoise_total)"] ** 2

    generators = {}
    for name, value in vectors.items():
        match = VECTOR.match(name)
        if match:
            generators[match.group(1)] = value
    sums = [name for name in generators if any(other.startswith(name + "_") for other in generators)]
    if not sums:
        raise SplitError("no device sums among the vectors")

    shares = {}
    for name in sums:
        parts = name.split(".")
        instance = ".".join(parts[1:-1]) if len(parts) > 2 else name
        shares[instance] = shares.get(instance, 0.0) + generators[name] ** 2
    found = sum(shares.values())
    if abs(found - total) > 1e-6 * total:
        raise SplitError(f"device sums give {found:.6g} V2 against inoise_total's {total:.6g} V2")
    return shares, total


def subcircuits(path, names):
    """MOS instances of the named subcircuits: {cell: {instance: (drain, gate, source, bulk)}}."""
    with open(path) as handle:
        text = handle.read()
    cells = {}
    current = None
    for line in text.split("\n"):
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            current = fields[1] if fields[1] in names else None
            if current:
                cells[current] = {}
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x") and len(fields) > 5 and fields[5] in MOS_MODELS:
            cells[current][keyword] = tuple(node.lower() for node in fields[1:5])
    missing = [name for name in names if not cells.get(name)]
    if missing:
        raise SplitError(f"{path}: no MOS devices in {', '.join(missing)}")
    return cells


def channel_connected(devices, starts, rails, gate=None):
    """Devices reached from the start nodes through their channels, without passing a rail, and
    only through devices under the given gate node when one is given."""
    found = set()
    seen = set(starts)
    frontier = list(starts)
    while frontier:
        node = frontier.pop()
        for name, (drain, device_gate, source, _) in devices.items():
            if name in found or node not in (drain, source) or (gate and device_gate != gate):
                continue
            found.add(name)
            for other in (drain, source):
                if other not in seen and other not in rails:
                    seen.add(other)
                    frontier.append(other)
    return found


def tail_line(cells):
    """Instances of the tail line: the rf_bias devices whose channels lead to VBN or VBP, and the
    rf_amp devices under VBN's gate whose channels lead from TAIL to VSS."""
    rails = {"vdda", "vss"}
    bias = channel_connected(cells["rf_bias"], ["vbn", "vbp"], rails)
    tail = channel_connected(cells["rf_amp"], ["tail"], rails, gate="vbn")
    if not bias or not tail:
        raise SplitError("the tail line is not found in both cells")
    return {f"xbias.{name}" for name in bias} | {f"xamp.{name}" for name in tail}


def figures(shares, total, cells):
    tail = tail_line(cells)
    missing = [name for name in tail if name not in shares]
    if missing:
        raise SplitError(f"no noise from {', '.join(sorted(missing))}")
    uv2 = 1e12
    return {
        "total_uv2": uv2 * total,
        "shared_uv2": uv2 * sum(value for name, value in shares.items() if name.startswith("xbias.")),
        "tail_uv2": uv2 * sum(shares[name] for name in tail),
        "channel_uv2": uv2 * sum(value for name, value in shares.items() if name.startswith("xamp.")),
    }


def table(shares, total, cells):
    terminals = {f"xbias.{k}": v for k, v in cells["rf_bias"].items()}
    terminals.update({f"xamp.{k}": v for k, v in cells["rf_amp"].items()})
    rows = ["instance d g s b uv2 percent"]
    for name, value in sorted(shares.items(), key=lambda item: -item[1]):
        nodes = " ".join(terminals.get(name, ("-",) * 4))
        rows.append(f"{name} {nodes} {1e12 * value:.6g} {100 * value / total:.4g}")
    return "\n".join(rows) + "\n"


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set")
        return 1
    try:
        shares, total = device_shares(read_raw(os.path.join(folder, SPLIT)))
        cells = subcircuits(os.path.join(folder, CELLS), ("rf_bias", "rf_amp"))
        result = figures(shares, total, cells)
        with open(os.path.join(folder, TABLE), "w") as handle:
            handle.write(table(shares, total, cells))
    except (OSError, SplitError) as error:
        print(f"error: {error}")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
