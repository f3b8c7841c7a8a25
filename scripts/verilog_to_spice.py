#!/usr/bin/env python3
"""Gate-level Verilog to SPICE subcircuit for sg13g2 standard cells."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}
SUPPLY_NODES = ("vdd", "vss")

TOKEN = re.compile(
    r"""\s*(?:
        (?P<escaped>\\\S+)
      | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+)
      | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
      | (?P<punct>[()\[\]{};,.:=#])
    )""",
    re.VERBOSE,
)


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit library {path}: {error.strerror}")
    text = re.sub(r"\n\+", " ", text)
    cells = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt definitions in kit library {path}")
    return cells


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    return re.sub(r"//[^\n]*", " ", text)


def tokenize(text):
    tokens = []
    position = 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].strip()
            raise NetlistError(f"unexpected text near '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            value = value[1:]
            kind = "name"
        tokens.append((kind, value))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index][1]
        return None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("unexpected end of file" + (f", expected '{expected}'" if expected else ""))
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected '{expected}', found '{value}'")
        self.index += 1
        return kind, value

    def take_name(self):
        kind, value = self.take()
        if kind != "name":
            raise NetlistError(f"expected a name, found '{value}'")
        return value

    def take_int(self):
        kind, value = self.take()
        if kind != "number" or "'" in value:
            raise NetlistError(f"expected a bit index, found '{value}'")
        return int(value)

    def take_range(self):
        self.take("[")
        high = self.take_int()
        self.take(":")
        low = self.take_int()
        self.take("]")
        return high, low


def parse_module(text, top):
    """Return the port list, declared nets and cell instances of one module."""
    parser = Parser(tokenize(strip_comments(text)))
    while parser.peek() is not None:
        parser.take("module")
        name = parser.take_name()
        if top is None or name == top:
            return name, parse_body(parser)
        while parser.peek() not in (None, "endmodule"):
            parser.take()
        parser.take("endmodule")
    raise NetlistError(f"module {top} not found" if top else "no module found")


def parse_body(parser):
    ports = []
    if parser.peek() == "(":
        parser.take("(")
        while parser.peek() != ")":
            ports.append(parser.take_name())
            if parser.peek() == ",":
                parser.take(",")
        parser.take(")")
    parser.take(";")

    directions = {}
    ranges = {}
    nets = set()
    instances = []
    while True:
        keyword = parser.peek()
        if keyword is None:
            raise NetlistError("missing endmodule")
        if keyword == "endmodule":
            parser.take()
            break
        if keyword in ("input", "output", "inout", "wire"):
            parser.take()
            bits = parser.take_range() if parser.peek() == "[" else None
            while True:
                net = parser.take_name()
                nets.add(net)
                if keyword != "wire":
                    directions[net] = keyword
                if bits is not None:
                    ranges[net] = bits
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
        elif keyword == "assign":
            raise NetlistError("assign statement found; map it to a buffer cell before conversion")
        else:
            instances.append(parse_instance(parser))

    for port in ports:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")
    return {"ports": ports, "directions": directions, "ranges": ranges, "nets": nets, "instances": instances}


def parse_instance(parser):
    cell = parser.take_name()
    if parser.peek() == "#":
        raise NetlistError(f"parameters on cell {cell} are not supported")
    name = parser.take_name()
    parser.take("(")
    connections = {}
    while parser.peek() != ")":
        parser.take(".")
        pin = parser.take_name()
        parser.take("(")
        net = None
        if parser.peek() != ")":
            net = parse_net(parser, f"{name}.{pin}")
        parser.take(")")
        if pin in connections:
            raise NetlistError(f"pin {pin} of {name} connected twice")
        connections[pin] = net
        if parser.peek() == ",":
            parser.take(",")
    parser.take(")")
    parser.take(";")
    return {"cell": cell, "name": name, "connections": connections}


def parse_net(parser, where):
    kind, value = parser.take()
    if kind == "number":
        raise NetlistError(f"constant {value} on {where}; map constants to tie cells first")
    if kind != "name":
        raise NetlistError(f"unsupported connection '{value}' on {where}")
    if parser.peek() == "[":
        parser.take("[")
        bit = parser.take_int()
        if parser.peek() == ":":
            raise NetlistError(f"part select on {where} is not supported")
        parser.take("]")
        return (value, bit)
    return (value, None)


def canonical(net, bit=None):
    """Treat an escaped scalar NAME[i] as bit i of bus NAME."""
    match = re.fullmatch(r"(.*)\[(\d+)\]", net)
    if bit is None and match:
        return match.group(1), int(match.group(2))
    return net, bit


def node_name(net, bit=None):
    """Spell a net as a SPICE node, bus bit i of NAME becoming NAMEi."""
    net, bit = canonical(net, bit)
    base = re.sub(r"[^A-Za-z0-9_]", "_", net)
    return base if bit is None else f"{base}{bit}"


def expand(net, ranges):
    if net in ranges:
        high, low = ranges[net]
        return [(net, bit) for bit in range(min(high, low), max(high, low) + 1)]
    return [(net, None)]


def convert(verilog_path, kit_path, top=None, script_name="scripts/verilog_to_spice.py"):
    try:
        text = Path(verilog_path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {verilog_path}: {error.strerror}")
    kit = read_kit(kit_path)
    module, body = parse_module(text, top)
    ranges = body["ranges"]
    declared = body["nets"]

    # Name a node for every declared bit
    spellings = {}

    def spell(net, bit):
        node = node_name(net, bit)
        key = canonical(net, bit)
        if node.lower() in SUPPLY_NODES:
            raise NetlistError(f"net {net} collides with supply node {node}")
        owner = spellings.setdefault(node.lower(), key)
        if owner != key:
            raise NetlistError(f"nets {owner} and {key} both map to node {node}")
        return node

    port_nodes = []
    for port in body["ports"]:
        for net, bit in expand(port, ranges):
            port_nodes.append(spell(net, bit))

    # Write one line a cell
    lines = []
    instance_names = set()
    if not body["instances"]:
        raise NetlistError(f"module {module} has no cell instances")
    for instance in body["instances"]:
        cell, name, connections = instance["cell"], instance["name"], instance["connections"]
        if cell not in kit:
            raise NetlistError(f"unknown cell {cell} (instance {name}) not in kit library")
        pins = kit[cell]
        for pin in connections:
            if pin not in pins or pin in SUPPLY_PINS:
                raise NetlistError(f"pin {pin} of instance {name} does not match any pin of {cell} ({' '.join(pins)})")
        nodes = []
        instance_node = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name)
        if instance_node.lower() in instance_names:
            raise NetlistError(f"instance name {instance_node} is not unique")
        instance_names.add(instance_node.lower())
        for pin in pins:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in connections:
                raise NetlistError(f"pin {pin} of {cell} is not connected on instance {name}")
            net = connections[pin]
            if net is None:
                nodes.append(f"nc_{instance_node[1:]}_{pin}")
                continue
            base, bit = net
            if base not in declared:
                raise NetlistError(f"net {base} on {name}.{pin} is not declared")
            if bit is not None and base not in ranges:
                raise NetlistError(f"bit select on scalar net {base} at {name}.{pin}")
            if bit is not None:
                high, low = ranges[base]
                if not min(high, low) <= bit <= max(high, low):
                    raise NetlistError(f"bit {bit} out of range for {base} at {name}.{pin}")
            nodes.append(spell(base, bit))
        lines.append(f"{instance_node} {' '.join(nodes)} {cell}")

    header = [
        f"* {module}: generated by {script_name} from {verilog_path}",
        "* Generated file, rebuilt by make; do not edit.",
        "",
    ]
    subckt = wrap(f".subckt {module} " + " ".join(port_nodes + list(SUPPLY_NODES)))
    return "\n".join(header + subckt + lines + [f".ends {module}", ""]), len(lines)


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
    parser.add_argument("netlist", help="gate-level Verilog from Yosys (write_verilog -noattr)")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--kit", help="kit standard-cell SPICE library (default: under $PDK_ROOT)")
    parser.add_argument("--top", help="module to convert (default: the first one)")
    args = parser.parse_args(argv)

    kit = args.kit
    if kit is None:
        if not os.environ.get("PDK_ROOT"):
            print("error: PDK_ROOT is not set and --kit is not given", file=sys.stderr)
            return 1
        kit = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)

    print(f"verilog_to_spice: reading {args.netlist} with cells from {kit}")
    try:
        spice, count = convert(args.netlist, kit, args.top)
    except NetlistError as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(spice)
    print(f"verilog_to_spice: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
