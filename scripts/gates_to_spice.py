#!/usr/bin/env python3
import argparse
import json
import re
import sys
from pathlib import Path

SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANT = {"0": "vss", "1": "vdd"}


class NetlistError(Exception):
    pass


# KIT CELL PORTS
def read_cell_ports(path):
    text = Path(path).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    ports = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt line without a name")
            ports[words[1]] = [word for word in words[2:] if "=" not in word]
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return ports


# NET NAMES
def clean(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.strip("\\")).strip("_") or "n"


def bit_names(name, wire):
    # Yosys lists bits LSB first, and upto reverses the declared index order.
    bits = wire["bits"]
    width = len(bits)
    if width == 1:
        return [(clean(name), bits[0])]
    offset = wire.get("offset", 0)
    names = []
    for position, bit in enumerate(bits):
        index = offset + width - 1 - position if wire.get("upto") else offset + position
        names.append((f"{clean(name)}{index}", bit))
    return names


def port_nets(module):
    if "ports" not in module:
        raise NetlistError("module has no ports")
    order = []
    nets = {}
    for name, port in module["ports"].items():
        if port.get("direction") not in ("input", "output", "inout"):
            raise NetlistError(f"port {name} has no direction")
        for net, bit in reversed(bit_names(name, port)):
            if isinstance(bit, str):
                raise NetlistError(f"port {net} is tied to the constant {bit}, which SPICE cannot express")
            if bit in nets:
                raise NetlistError(f"ports {nets[bit]} and {net} share one net")
            if net in order or net in ("vdd", "vss"):
                raise NetlistError(f"port name {net} is used twice")
            nets[bit] = net
            order.append(net)
    return order, nets


def internal_nets(module, taken, nets):
    used = set(taken)
    for name, wire in sorted(module.get("netnames", {}).items()):
        if wire.get("hide_name"):
            continue
        for net, bit in bit_names(name, wire):
            if isinstance(bit, str) or bit in nets:
                continue
            nets[bit] = open_net(net, used)
    return used


def net_of(bit, nets, used):
    if isinstance(bit, str):
        if bit not in CONSTANT:
            raise NetlistError(f"undriven constant {bit!r} on a cell pin")
        return CONSTANT[bit]
    if bit not in nets:
        nets[bit] = open_net(f"n{bit}", used)
    return nets[bit]


def open_net(name, used):
    while name in used:
        name += "_"
    used.add(name)
    return name


# CELLS
def cell_lines(module, cell_ports, nets, used):
    lines = []
    instances = set()
    for number, (name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell.get("type", "")
        if kind not in cell_ports:
            raise NetlistError(f"cell {name} is of type {kind!r}, which the kit's cell SPICE does not define")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        pins = cell_ports[kind]
        for pin in connections:
            if pin not in pins:
                raise NetlistError(f"cell {name} ({kind}) has no pin {pin}")

        instance = f"x{number}" if cell.get("hide_name") else f"x{clean(name)}"
        while instance in instances:
            instance += "_"
        instances.add(instance)

        words = [instance]
        for pin in pins:
            if pin in SUPPLY:
                words.append(SUPPLY[pin])
            elif pin in connections:
                bits = connections[pin]
                if len(bits) != 1:
                    raise NetlistError(f"cell {name} pin {pin} has {len(bits)} bits")
                words.append(net_of(bits[0], nets, used))
            elif directions.get(pin) == "output":
                words.append(open_net(f"{instance}_{pin.lower()}", used))
            else:
                raise NetlistError(f"cell {name} ({kind}) leaves input {pin} unconnected")
        words.append(kind)
        lines.append(" ".join(words))
    return lines


def convert(netlist_path, cells_path, top=None, subckt=None):
    try:
        design = json.loads(Path(netlist_path).read_text())
    except json.JSONDecodeError as error:
        raise NetlistError(f"{netlist_path}: not JSON ({error})") from None
    modules = design.get("modules") if isinstance(design, dict) else None
    if not modules:
        raise NetlistError(f"{netlist_path}: no modules")
    if top is None:
        tops = [name for name, module in modules.items() if module.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise NetlistError(f"{netlist_path}: name the top module, found {tops or 'none'}")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"{netlist_path}: no module {top}")
    module = modules[top]
    cell_ports = read_cell_ports(cells_path)

    ports, nets = port_nets(module)
    used = internal_nets(module, set(ports) | {"vdd", "vss"}, nets)
    body = cell_lines(module, cell_ports, nets, used)
    if not body:
        raise NetlistError(f"{netlist_path}: module {top} has no cells")

    name = subckt or f"{top}_gates"
    text = [
        f"* Generated by scripts/gates_to_spice.py from {Path(netlist_path).name}, do not edit",
        f".subckt {name} {' '.join(ports)} vdd vss",
        *body,
        f".ends {name}",
    ]
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys JSON netlist of kit cells as a SPICE subcircuit.")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="kit cell SPICE, read for the port order of each cell")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to convert (default: the one marked top)")
    parser.add_argument("--subckt", help="subcircuit name (default: TOP_gates)")
    args = parser.parse_args(argv)

    try:
        text = convert(args.netlist, args.cells, args.top, args.subckt)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
