#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys

SUPPLY_PINS = ("VDD", "VSS")


class NetlistError(Exception):
    pass


def read_cell_pins(spice_text):
    """Port order of every .subckt in a cell library."""
    pins = {}
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def node_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    return name or "n"


def port_bit_names(name, port):
    """Bit names of a port, listed from the left bound to the right bound."""
    bits = port["bits"]
    if len(bits) == 1:
        return [(bits[0], node_name(name))]
    offset = port.get("offset", 0)
    indices = [offset + i for i in range(len(bits))]
    pairs = [(bit, f"{node_name(name)}_{index}") for bit, index in zip(bits, indices)]
    return pairs if port.get("upto", 0) else list(reversed(pairs))


def convert(netlist, cell_pins, top, subckt):
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]

    names = {}
    used = set(SUPPLY_PINS)
    port_nodes = []
    for name, port in module.get("ports", {}).items():
        if port.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {name} is neither input nor output")
        for bit, node in port_bit_names(name, port):
            if not isinstance(bit, int):
                raise NetlistError(f"port {name} is tied to the constant {bit}")
            if node in used:
                raise NetlistError(f"port node {node} appears twice")
            if bit in names:
                raise NetlistError(f"port {name} shares a net with {names[bit]}")
            names[bit] = node
            used.add(node)
            port_nodes.append(node)
    if not port_nodes:
        raise NetlistError(f"module {top} has no ports")

    # top-level names ahead of names from flattened submodules
    ranked = sorted(module.get("netnames", {}).items(), key=lambda item: ("." in item[0], item[0]))
    for name, net in ranked:
        if net.get("hide_name", 0):
            continue
        bits = net.get("bits", [])
        for i, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                node = node_name(name if len(bits) == 1 else f"{name}_{i}")
                while node in used:
                    node += "_"
                names[bit] = node
                used.add(node)

    def node_for(bit):
        if not isinstance(bit, int):
            raise NetlistError(f"constant {bit} left in the netlist")
        if bit not in names:
            node = f"net{bit}"
            while node in used:
                node += "_"
            names[bit] = node
            used.add(node)
        return names[bit]

    instances = []
    open_count = 0
    for index, (name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell.get("type", "")
        if kind not in cell_pins:
            raise NetlistError(f"cell {name} of type {kind} is not in the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None:
                if directions.get(pin, "output") != "output":
                    raise NetlistError(f"input {pin} of {name} is not connected")
                open_count += 1
                nodes.append(f"open{open_count}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"pin {pin} of {name} has {len(bits)} bits")
            nodes.append(node_for(bits[0]))
        for pin in connections:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"pin {pin} of {name} is not a pin of {kind}")
        instances.append(f"x{index} {' '.join(nodes)} {kind}")

    lines = [f"* {top} as kit standard cells", ""]
    header = f".subckt {subckt} {' '.join(port_nodes)} {' '.join(SUPPLY_PINS)}"
    lines.extend(wrap(header))
    lines.extend(instances)
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def wrap(line, width=100):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if len(out[-1]) + 1 + len(word) > width:
            out.append("+ " + word)
        else:
            out[-1] += " " + word
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("cells", help="SPICE file of the standard cells")
    parser.add_argument("--top", required=True)
    parser.add_argument("--subckt", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        with open(args.cells) as handle:
            cell_pins = read_cell_pins(handle.read())
        text = convert(netlist, cell_pins, args.top, args.subckt)
    except (OSError, ValueError, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
