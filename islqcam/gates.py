# ------------------------------------------------------------------------------
# gates.py   gate-level Verilog to a SPICE subcircuit
# ------------------------------------------------------------------------------

import re

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
ASSIGN = re.compile(r"^\s*assign\s+(.+?)\s*=\s*(.+?)\s*;", re.M | re.S)
PORTS = re.compile(r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)\s*;", re.M)
DECLARATIONS = re.compile(r"^\s*(?:input|output|wire)\s+\[(\d+):(\d+)\]\s+(\w+)\s*;", re.M)
KEYWORDS = {"module", "input", "output", "wire", "assign", "endmodule"}


class NetlistError(ValueError):
    pass


def net_name(name):
    """A Verilog net or bus bit as a SPICE node (PCS_S[3] becomes PCS_S3)."""
    name = name.strip().lstrip("\\")
    found = re.fullmatch(r"(\w+)\s*\[(\d+)\]", name)
    if found:
        return f"{found.group(1)}{found.group(2)}"
    if not re.fullmatch(r"[\w$.]+", name):
        raise NetlistError(f"net '{name}' is not a single wire")
    return name


def bits(term, ranges):
    """The nets of one side of an assign, most significant first."""
    term = term.strip()
    if term.startswith("{"):
        if not term.endswith("}"):
            raise NetlistError(f"concatenation '{term}' is not closed")
        return [net for part in term[1:-1].split(",") for net in bits(part, ranges)]
    if term in ranges:
        high, low = ranges[term]
        step = -1 if high >= low else 1
        return [f"{term}{bit}" for bit in range(high, low + step, step)]
    return [net_name(term)]


def cell_pins(library):
    """Pin order of every subcircuit of a SPICE library, continuation lines joined."""
    text = re.sub(r"\n\+", " ", library)
    return {found.group(1).lower(): found.group(2).split()
            for found in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)", text, re.M | re.I)}


def ports(verilog):
    result = []
    for direction, high, low, name in PORTS.findall(verilog):
        if high:
            step = -1 if int(high) >= int(low) else 1
            result += [f"{name}{bit}" for bit in range(int(high), int(low) + step, step)][::-1]
        else:
            result.append(name)
    return result


def subcircuit(verilog, library, name, supply="VDD", ground="VSS"):
    """The module of a synthesised netlist as a subcircuit of kit cells."""
    pins = cell_pins(library)
    alias = {}

    def node(wire):
        wire = net_name(wire)
        while wire in alias:
            wire = alias[wire]
        return wire

    ranges = {name: (int(high), int(low)) for high, low, name in DECLARATIONS.findall(verilog)}
    for target, source in ASSIGN.findall(verilog):
        targets, sources = bits(target, ranges), bits(source, ranges)
        if len(targets) != len(sources):
            raise NetlistError(f"assign {target} = {source} joins {len(targets)} bits "
                               f"to {len(sources)}")
        alias.update(zip(targets, sources))

    lines = []
    for cell, instance, body in INSTANCE.findall(verilog):
        if cell in KEYWORDS:
            continue
        order = pins.get(cell.lower())
        if order is None:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the library")
        connections = {pin: wire for pin, wire in CONNECTION.findall(body)}
        nodes = []
        for pin in order:
            if pin == "VDD":
                nodes.append(supply)
            elif pin == "VSS":
                nodes.append(ground)
            elif pin in connections:
                nodes.append(node(connections[pin]))
            else:
                raise NetlistError(f"pin {pin} of {instance} ({cell}) is not connected")
        unknown = set(connections) - set(order)
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has no pins {sorted(unknown)}")
        lines.append(f"X{net_name(instance).replace('$', '_')} {' '.join(nodes)} {cell}")
    if not lines:
        raise NetlistError("the netlist has no cell instances")

    outside = ports(verilog)
    used = {node for line in lines for node in line.split()[1:-1]}
    loose = [port for port in outside if port not in used and port not in alias]
    if loose:
        raise NetlistError(f"ports {loose} reach no cell")
    missing = [port for port in outside if port in alias]
    head = [f".subckt {name} {' '.join(outside)} {supply} {ground}"]
    # an output driven through an assign keeps its port name by a zero-volt source
    ties = [f"V{port} {port} {node(port)} 0" for port in missing]
    return "\n".join(head + lines + ties + [f".ends {name}"]) + "\n"
