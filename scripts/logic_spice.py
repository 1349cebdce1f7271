#!/usr/bin/env python3
"""Write a Yosys JSON gate netlist as a SPICE subcircuit of kit standard cells,
optionally with each net's extracted capacitance from a SPEF file."""

import argparse
import json
import math
import re
import sys
from collections import Counter

SUPPLY_PINS = ("VDD", "VSS")
GROUND_PIN = "VSS"
CLOCK_SUPPLY_PIN = "VDD_CLOCK"
SCRIPT = "scripts/logic_spice.py"

# cells with no logic function, which the routed netlist may still list
PHYSICAL_ONLY = re.compile(r"^sg13g2_(fill|decap|tap)")

SPEF_UNITS = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6}


class NetlistError(Exception):
    pass


def spice_lines(spice_text):
    """The lines of a SPICE file with each continuation joined to its line."""
    lines = []
    for raw in spice_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def read_cell_pins(spice_text):
    """Port order of every .subckt in a cell library."""
    pins = {}
    for line in spice_lines(spice_text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [w for w in words[2:] if "=" not in w]
    if not pins:
        raise NetlistError("no .subckt found in the cell library")
    return pins


def node_name(text):
    name = re.sub(r"[^A-Za-z0-9_]", "_", text).strip("_")
    if not name:
        return "n"
    # a node such as 000 may read as ground in some SPICE dialects
    return "n" + name if name[0].isdigit() else name


def bit_indices(wire):
    """Verilog index of each bit of a Yosys wire, in the order of its bits."""
    width = len(wire["bits"])
    offset = wire.get("offset", 0)
    if wire.get("upto", 0):
        return [offset + width - 1 - i for i in range(width)]
    return [offset + i for i in range(width)]


def port_bit_names(name, port):
    """Bit names of a port, listed from the left bound to the right bound."""
    bits = port["bits"]
    if len(bits) == 1:
        return [(bits[0], node_name(name))]
    pairs = [(bit, f"{node_name(name)}_{index}") for bit, index in zip(bits, bit_indices(port))]
    return list(reversed(pairs))


def verilog_bit_names(module):
    """Every Verilog name of each bit, as a flat SPEF file writes it (bus[3])."""
    names = {}
    wires = list(module.get("ports", {}).items()) + list(module.get("netnames", {}).items())
    for name, wire in wires:
        if wire.get("hide_name", 0):
            continue
        bits = wire.get("bits", [])
        for bit, index in zip(bits, bit_indices(wire)):
            if not isinstance(bit, int):
                continue
            found = names.setdefault(bit, set())
            found.add(f"{name}[{index}]")
            if len(bits) == 1:
                found.add(name)
    return names


def spef_name(text):
    return re.sub(r"\\(.)", r"\1", text)


def read_spef(text, design=None):
    """Total capacitance in farads of every net of a SPEF file."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("//", 1)[0].strip()
        if line:
            lines.append(line.split())
    if not lines or lines[0][0] != "*SPEF":
        raise NetlistError("SPEF file does not begin with *SPEF")

    unit = None
    name_map = {}
    totals = {}
    position = 0

    def resolve(token):
        if token.startswith("*"):
            if token not in name_map:
                raise NetlistError(f"SPEF name {token} is not in the name map")
            return name_map[token]
        return spef_name(token)

    def number(token, where):
        try:
            value = float(token)
        except ValueError:
            raise NetlistError(f"SPEF {where} has no number: {token}") from None
        if not math.isfinite(value) or value < 0:
            raise NetlistError(f"SPEF {where} has a bad value: {token}")
        return value

    while position < len(lines):
        words = lines[position]
        keyword = words[0]
        position += 1

        if keyword == "*DESIGN":
            found = " ".join(words[1:]).strip('"')
            if design is not None and found != design:
                raise NetlistError(f"SPEF file is of design {found}, not {design}")
        elif keyword == "*C_UNIT":
            if len(words) != 3 or words[2].upper() not in SPEF_UNITS:
                raise NetlistError(f"SPEF capacitance unit not understood: {' '.join(words)}")
            unit = number(words[1], "*C_UNIT") * SPEF_UNITS[words[2].upper()]
        elif keyword == "*NAME_MAP":
            while position < len(lines) and re.fullmatch(r"\*\d+", lines[position][0]):
                entry = lines[position]
                if len(entry) != 2 or entry[0] in name_map:
                    raise NetlistError(f"SPEF name map entry not understood: {' '.join(entry)}")
                name_map[entry[0]] = spef_name(entry[1])
                position += 1
        elif keyword == "*PORTS":
            while position < len(lines) and len(lines[position]) >= 2 \
                    and lines[position][1] in ("I", "O", "B"):
                position += 1
        elif keyword == "*R_NET":
            raise NetlistError("SPEF reduced nets (*R_NET) are not read")
        elif keyword == "*D_NET":
            if unit is None:
                raise NetlistError("SPEF net ahead of its *C_UNIT")
            if len(words) != 3:
                raise NetlistError(f"SPEF net header not understood: {' '.join(words)}")
            net = resolve(words[1])
            total = number(words[2], f"net {net}") * unit
            section = None
            cap_sum = 0.0
            while True:
                if position >= len(lines):
                    raise NetlistError(f"SPEF file ends inside net {net}")
                entry = lines[position]
                position += 1
                if entry[0] == "*END":
                    break
                if entry[0] in ("*D_NET", "*R_NET"):
                    raise NetlistError(f"SPEF net {net} has no *END")
                if entry[0].startswith("*"):
                    section = entry[0]
                    continue
                if section == "*CAP":
                    if len(entry) not in (3, 4):
                        raise NetlistError(f"SPEF capacitance of net {net} not understood")
                    cap_sum += number(entry[-1], f"net {net}") * unit
            # the *CAP lines, coupling included, add up to the net's total
            if not math.isclose(cap_sum, total, rel_tol=1e-3, abs_tol=1e-21):
                raise NetlistError(f"SPEF net {net} totals {total:g} F but its *CAP lines "
                                   f"sum to {cap_sum:g} F")
            if net in totals:
                raise NetlistError(f"SPEF net {net} appears twice")
            totals[net] = total
        elif keyword in ("*END", "*CONN", "*CAP", "*RES") or re.fullmatch(r"\*\d+", keyword):
            raise NetlistError(f"SPEF line outside a net: {' '.join(words)}")

    if unit is None:
        raise NetlistError("SPEF file has no *C_UNIT")
    if not totals:
        raise NetlistError("SPEF file has no nets")
    return totals


def convert(netlist, cell_pins, top, subckt, capacitance=None, port_order=None, sources=(),
            clock_cells=None):
    """Subcircuit text. capacitance maps each SPEF net name to farads, port_order
    gives the port nodes in the order they must take, and the cells whose instance
    names match the pattern clock_cells take their supply from a port of their own."""
    modules = netlist.get("modules")
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"module {top} not in the netlist")
    module = modules[top]

    names = {}
    used = set(SUPPLY_PINS) | {CLOCK_SUPPLY_PIN}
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
    if port_order is not None:
        if sorted(port_order) != sorted(port_nodes):
            missing = sorted(set(port_order) ^ set(port_nodes))
            raise NetlistError(f"ports differ from the given order: {' '.join(missing)}")
        port_nodes = list(port_order)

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
    clock_count = 0
    left_out = Counter()
    used_bits = [bit for name, port in module.get("ports", {}).items() for bit in port["bits"]]
    open_count = 0
    for index, (name, cell) in enumerate(module.get("cells", {}).items()):
        kind = cell.get("type", "")
        if PHYSICAL_ONLY.match(kind):
            left_out[kind] += 1
            continue
        if kind not in cell_pins:
            raise NetlistError(f"cell {name} of type {kind} is not in the cell library")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        on_clock = clock_cells is not None and re.match(clock_cells, name) is not None
        clock_count += on_clock
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(CLOCK_SUPPLY_PIN if on_clock and pin != GROUND_PIN else pin)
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
            used_bits.append(bits[0])
        for pin in connections:
            if pin not in cell_pins[kind]:
                raise NetlistError(f"pin {pin} of {name} is not a pin of {kind}")
        instances.append(f"x{index} {' '.join(nodes)} {kind}")

    capacitors = []
    if capacitance is not None:
        capacitors = net_capacitors(module, names, used_bits, capacitance)

    generated = f"* generated by {SCRIPT}"
    if sources:
        generated += f" from {', '.join(sources)}"
    lines = [generated, f"* {top} as kit standard cells"]
    if capacitance is not None:
        lines.append(f"* each net's total extracted capacitance to {GROUND_PIN}")
    if left_out:
        kinds = ", ".join(f"{count} {kind}" for kind, count in sorted(left_out.items()))
        lines.append(f"* left out: {kinds}")
    else:
        lines.append("* left out: no fill, decap or tap cells in the netlist")
    supplies = list(SUPPLY_PINS)
    if clock_cells is not None:
        lines.append(f"* {clock_count} clock tree cells on {CLOCK_SUPPLY_PIN}")
        supplies.insert(1, CLOCK_SUPPLY_PIN)
    lines.append("")
    header = f".subckt {subckt} {' '.join(port_nodes)} {' '.join(supplies)}"
    lines.extend(wrap(header))
    lines.extend(instances)
    lines.extend(capacitors)
    lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def net_capacitors(module, names, used_bits, capacitance):
    """One capacitor to ground for every net that a cell or port uses."""
    verilog_names = verilog_bit_names(module)
    spef_bits = {}
    for bit in dict.fromkeys(used_bits):
        if not isinstance(bit, int):
            continue
        matches = sorted(verilog_names.get(bit, set()) & capacitance.keys())
        if not matches:
            raise NetlistError(f"net {names[bit]} has no SPEF entry")
        if len(matches) > 1:
            raise NetlistError(f"net {names[bit]} has SPEF entries {' '.join(matches)}")
        spef_bits[matches[0]] = bit

    stray = sorted(capacitance.keys() - spef_bits.keys())
    if stray:
        raise NetlistError(f"SPEF net {stray[0]} names no net of the netlist"
                           + (f" ({len(stray)} in all)" if len(stray) > 1 else ""))

    lines = []
    for spef_net, bit in sorted(spef_bits.items(), key=lambda item: names[item[1]]):
        femtofarads = capacitance[spef_net] / 1e-15
        lines.append(f"c_{names[bit]} {names[bit]} {GROUND_PIN} {femtofarads:.6g}f")
    return lines


def read_port_order(spice_text, subckt):
    """Signal ports of one .subckt of a SPICE file, in order."""
    pins = read_cell_pins(spice_text)
    if subckt not in pins:
        raise NetlistError(f"subcircuit {subckt} not found")
    return [pin for pin in pins[subckt] if pin not in SUPPLY_PINS]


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
    parser.add_argument("--spef", help="SPEF file whose net totals become capacitors to ground")
    parser.add_argument("--ports-of", nargs=2, metavar=("SPICE", "SUBCKT"),
                        help="take the port order of this subcircuit")
    parser.add_argument("--clock-cells", metavar="PATTERN",
                        help="instance names of the clock tree's cells, whose supply becomes the port VDD_CLOCK")
    args = parser.parse_args(argv)

    try:
        with open(args.netlist) as handle:
            netlist = json.load(handle)
        with open(args.cells) as handle:
            cell_pins = read_cell_pins(handle.read())
        capacitance = None
        sources = [args.netlist]
        if args.spef:
            with open(args.spef) as handle:
                capacitance = read_spef(handle.read(), args.top)
            sources.append(args.spef)
        port_order = None
        if args.ports_of:
            with open(args.ports_of[0]) as handle:
                port_order = read_port_order(handle.read(), args.ports_of[1])
        if args.clock_cells is not None:
            re.compile(args.clock_cells)
        text = convert(netlist, cell_pins, args.top, args.subckt, capacitance, port_order, sources,
                       args.clock_cells)
    except (OSError, ValueError, re.error, NetlistError) as error:
        print(f"logic_spice: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
