#!/usr/bin/env python3
"""Write a Yosys JSON netlist of library cells as one SPICE subcircuit.

Each --port gives one subcircuit port, in order, as NAME=TARGET. TARGET is a
bit of the top module (clk, sel[0]) or supply:PIN, which ties that power pin
of every cell (VDD, VSS) to the port. Pin order comes from the cell library's
own .subckt lines, so a library update cannot silently swap pins.
"""

import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = "supply:"


class NetlistError(Exception):
    pass


def read_subckts(path):
    """Pin lists of every .subckt in a SPICE file, by cell name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read cell library {path}: {error}")

    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    for line in lines:
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        if len(words) < 2:
            raise NetlistError(f"{path}: .subckt without a name")
        pins = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
        cells[words[1]] = pins
    if not cells:
        raise NetlistError(f"{path}: no .subckt found")
    return cells


def parse_target(text):
    match = re.fullmatch(r"([A-Za-z_][\w$]*)(?:\[(\d+)\])?", text)
    if not match:
        raise NetlistError(f"bad port target {text!r}")
    return match.group(1), int(match.group(2)) if match.group(2) else None


def parse_ports(specs):
    ports = []
    for spec in specs:
        name, sep, target = spec.partition("=")
        if not sep or not name or not target:
            raise NetlistError(f"bad --port {spec!r}, expected NAME=TARGET")
        if not re.fullmatch(r"[A-Za-z_]\w*", name):
            raise NetlistError(f"bad port name {name!r}")
        if any(name == seen for seen, _ in ports):
            raise NetlistError(f"port {name} given twice")
        ports.append((name, target))
    return ports


def sanitize(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"


def convert(netlist, cells, top, port_specs, source="netlist", creator=None):
    """Return the SPICE text of module top of a parsed Yosys JSON netlist."""
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict):
        raise NetlistError("not a Yosys JSON netlist: no modules")
    if top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]
    rtl_ports = module.get("ports", {})
    ports = parse_ports(port_specs)

    # ports: supplies and module bits
    supply_net = {}
    bit_net = {}
    for name, target in ports:
        if target.startswith(SUPPLY):
            pin = target[len(SUPPLY):]
            if not pin or pin in supply_net:
                raise NetlistError(f"supply pin {pin!r} missing or given twice")
            supply_net[pin] = name
            continue
        base, index = parse_target(target)
        if base not in rtl_ports:
            raise NetlistError(f"port target {target}: {top} has no port {base}")
        bits = rtl_ports[base]["bits"]
        if index is None:
            if len(bits) != 1:
                raise NetlistError(f"port target {target}: {base} is {len(bits)} bits wide, give one")
            index = 0
        if index >= len(bits):
            raise NetlistError(f"port target {target}: {base} has {len(bits)} bits")
        bit = bits[index]
        if isinstance(bit, str):
            raise NetlistError(f"port target {target} is the constant {bit}")
        if bit in bit_net:
            raise NetlistError(f"ports {bit_net[bit]} and {name} share one net")
        bit_net[bit] = name

    for base, port in rtl_ports.items():
        for index, bit in enumerate(port["bits"]):
            if bit not in bit_net:
                label = base if len(port["bits"]) == 1 else f"{base}[{index}]"
                raise NetlistError(f"{top} port {label} has no --port")

    # internal nets take their first public name
    used = set(bit_net.values()) | set(supply_net.values())
    for name, net in module.get("netnames", {}).items():
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str) or bit in bit_net:
                continue
            label = sanitize(name if len(bits) == 1 else f"{name}_{index}")
            if label in used:
                label = f"{label}_{bit}"
            bit_net[bit] = label
            used.add(label)

    def net_of(bit, where):
        if bit == "0" or bit == "1":
            pin = "VSS" if bit == "0" else "VDD"
            if pin not in supply_net:
                raise NetlistError(f"{where} is tied to {bit} but no supply:{pin} port is given")
            return supply_net[pin]
        if isinstance(bit, str):
            raise NetlistError(f"{where} is undriven ({bit})")
        if bit not in bit_net:
            label = f"n{bit}"
            while label in used:
                label += "_"
            bit_net[bit] = label
            used.add(label)
        return bit_net[bit]

    # instances in library pin order
    lines = []
    names = set()
    for number, (cell_name, cell) in enumerate(module.get("cells", {}).items(), 1):
        kind = cell["type"]
        if kind not in cells:
            raise NetlistError(f"cell {cell_name}: {kind} is not in the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        pins = cells[kind]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"cell {cell_name}: {kind} has no pin {pin}")

        instance = f"X{number}" if cell.get("hide_name") else "X" + sanitize(cell_name)
        while instance in names:
            instance += "_"
        names.add(instance)

        nets = []
        for pin in pins:
            if pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {cell_name} pin {pin} has {len(bits)} bits")
                nets.append(net_of(bits[0], f"cell {cell_name} pin {pin}"))
            elif pin in supply_net:
                nets.append(supply_net[pin])
            elif directions.get(pin) == "output":
                label = f"{instance}_{pin}_open"
                used.add(label)
                nets.append(label)
            else:
                raise NetlistError(f"cell {cell_name}: pin {pin} of {kind} is not connected")
        lines.append(" ".join([instance] + nets + [kind]))

    made_by = "scripts/netlist_spice.py"
    if creator:
        made_by += f" from {source}, synthesised by {creator}"
    else:
        made_by += f" from {source}"
    header = [
        f"* {top}: generated by {made_by}; do not edit",
        f".subckt {top} " + " ".join(name for name, _ in ports),
    ]
    return "\n".join(header + lines + [f".ends {top}", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("--cells", required=True, help="SPICE library with the cells' .subckt lines")
    parser.add_argument("--top", required=True)
    parser.add_argument("--port", action="append", default=[], help="NAME=TARGET, in port order")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        try:
            netlist = json.loads(Path(args.netlist).read_text())
        except (OSError, ValueError) as error:
            raise NetlistError(f"cannot read {args.netlist}: {error}")
        creator = netlist.get("creator") if isinstance(netlist, dict) else None
        if creator:
            creator = creator.split("(")[0].strip()
        text = convert(netlist, read_subckts(args.cells), args.top, args.port,
                       source=Path(args.netlist).name, creator=creator)
    except NetlistError as error:
        # a stale netlist must not outlive a failed conversion
        Path(args.output).unlink(missing_ok=True)
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
