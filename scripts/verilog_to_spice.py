#!/usr/bin/env python3
"""Yosys JSON netlist to SPICE subcircuit for sg13g2 standard cells."""

import argparse
import json
import re
import sys
import textwrap
from pathlib import Path

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def read_kit(path):
    """Return {cell: [pins]} from the .subckt lines of a SPICE library."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit library {path}: {error.strerror}")
    cells = {}
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            cells[fields[1]] = [field for field in fields[2:] if "=" not in field]
    if not cells:
        raise NetlistError(f"no .subckt definitions in kit library {path}")
    return cells


def read_module(path, top):
    try:
        design = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise NetlistError(f"netlist is not valid JSON ({error})")
    if top not in design["modules"]:
        raise NetlistError(f"module {top} not found")
    return design["modules"][top]


def spice_node(name, index=None):
    """Spell a net as a SPICE node, bit i of NAME (or a scalar NAME[i]) becoming NAMEi."""
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if index is None and match:
        name, index = match[1], int(match[2])
    base = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return base if index is None else f"{base}{index}"


def private_labels(top, netnames, cells):
    # Number private wires, then private cells, each in name order and above the
    # highest public _N_ name. This is the rule of write_verilog, so node and instance
    # names stay those of the Verilog netlist written in the same run.
    wires = sorted(name for name, net in netnames.items() if net.get("hide_name"))
    instances = sorted(name for name, cell in cells.items() if cell.get("hide_name"))
    public = [name for name, item in [*netnames.items(), *cells.items()] if not item.get("hide_name")]
    offset = max((int(match[1]) + 1 for name in [top, *public] if (match := re.fullmatch(r"_(\d+)_?", name))), default=0)
    count = len(wires) + len(instances)
    digits = len(str(max(offset + count - 1, 0)))
    labels = [f"_{offset + number:0{digits}d}_" for number in range(count)]
    return dict(zip(wires, labels)), dict(zip(instances, labels[len(wires):]))


def convert(json_path, kit_path, top="fusret_ctrl", script_name="scripts/verilog_to_spice.py"):
    kit = read_kit(kit_path)
    module = read_module(json_path, top)
    ports, cells, netnames = module["ports"], module["cells"], module["netnames"]
    if not cells:
        raise NetlistError(f"module {top} has no cell instances")
    wire_labels, cell_labels = private_labels(top, netnames, cells)

    # Name each bit after a port, else a public wire, else a private one
    names = {}
    for name, net in sorted(netnames.items(), key=lambda item: (item[0] not in ports, bool(item[1].get("hide_name")), item[0])):
        bits = net["bits"]
        for position, bit in enumerate(bits):
            index = net.get("offset", 0) + (len(bits) - 1 - position if net.get("upto") else position)
            names.setdefault(bit, (wire_labels.get(name, name), index if len(bits) > 1 else None))

    # Spell nodes as they are used
    owners = {supply: pin for pin, supply in SUPPLY_PINS.items()}

    def node(bit, where):
        if isinstance(bit, str):
            raise NetlistError(f"constant {bit} on {where}; map constants to tie cells first")
        if bit not in names:
            raise NetlistError(f"net bit {bit} on {where} has no name in netnames")
        spelled = spice_node(*names[bit])
        if owners.setdefault(spelled.lower(), bit) != bit:
            raise NetlistError(f"net on {where} maps to node {spelled}, which is taken by another net or supply")
        return spelled

    port_nodes = [node(bit, f"port {name}") for name, port in ports.items() for bit in port["bits"]]
    if len(set(port_nodes)) != len(port_nodes):
        raise NetlistError("two port bits share one net; buffer the output first")

    # Write one line a cell, pins in kit order
    lines = []
    instances = set()
    for name, cell in sorted(cells.items(), key=lambda item: (not item[1].get("hide_name"), item[0])):
        cell_type = cell.get("type")
        if cell_type not in kit:
            raise NetlistError(f"unknown cell {cell_type} (instance {name}) not in kit library")
        pins = kit[cell_type]
        connections = cell["connections"]
        for pin in connections:
            if pin not in pins or pin in SUPPLY_PINS:
                raise NetlistError(f"pin {pin} of instance {name} does not match any pin of {cell_type} ({' '.join(pins)})")
        nodes = []
        for pin in pins:
            bits = connections.get(pin)
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif not isinstance(bits, list) or len(bits) != 1:
                raise NetlistError(f"pin {pin} of {cell_type} is not connected to one net on instance {name}")
            else:
                nodes.append(node(bits[0], f"{name}.{pin}"))
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", cell_labels.get(name, name))
        if instance.lower() in instances:
            raise NetlistError(f"instance name {instance} is not unique")
        instances.add(instance.lower())
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")

    header = [f"* {top}: generated by {script_name} from {json_path}", "* Generated file, rebuilt by make; do not edit.", ""]
    subckt = textwrap.wrap(f".subckt {top} " + " ".join(port_nodes + list(SUPPLY_PINS.values())), 100,
                           subsequent_indent="+ ", break_long_words=False, break_on_hyphens=False)
    return "\n".join(header + subckt + lines + [f".ends {top}", ""]), len(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level netlist from Yosys write_json")
    parser.add_argument("--kit", required=True, help="kit standard-cell SPICE library")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="fusret_ctrl", help="module to convert")
    args = parser.parse_args(argv)

    print(f"verilog_to_spice: reading {args.netlist} with cells from {args.kit}")
    try:
        spice, count = convert(args.netlist, args.kit, args.top)
    except NetlistError as error:
        print(f"error: {args.netlist}: {error}", file=sys.stderr)
        return 1
    except (AttributeError, KeyError, TypeError) as error:
        print(f"error: {args.netlist}: not a Yosys netlist ({type(error).__name__}: {error})", file=sys.stderr)
        return 1

    Path(args.output).write_text(spice)
    print(f"verilog_to_spice: wrote {count} cells to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
