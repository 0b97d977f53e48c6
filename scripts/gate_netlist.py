#!/usr/bin/env python3
#------------------------------------------------------------------------------
# gate_netlist.py    Yosys JSON netlist to a SPICE subcircuit of kit cells
#------------------------------------------------------------------------------
"""Writes a synthesised module as calls of the kit's standard-cell subcircuits.

Pins are mapped by name onto the kit's .subckt line, so the order of the kit's
SPICE file holds, power pins included. Every signal net gets an estimated wire
load to vss.
"""

import argparse
import json
import re
import sys
from pathlib import Path

CELL_PREFIX  = "sky130_fd_sc_hd__"
SUPPLY_PINS  = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
WIRE_BASE_FF = 1.0
WIRE_SINK_FF = 0.5


class NetlistError(Exception):
    pass


#------------------------------------------------------------------------------
# Kit subcircuits
#------------------------------------------------------------------------------

def read_kit_pins(path):
    """Pin order of every .subckt in a SPICE file, continuation lines joined."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"kit SPICE file {path} does not exist")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = [word for word in words[2:] if "=" not in word]
    if not pins:
        raise NetlistError(f"kit SPICE file {path} holds no .subckt")
    return pins


#------------------------------------------------------------------------------
# Yosys netlist
#------------------------------------------------------------------------------

def read_module(path, top):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    try:
        design = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise NetlistError(f"netlist {path} is not valid JSON: {problem}") from None
    modules = design.get("modules") if isinstance(design, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"netlist {path} has no module {top}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no '{key}' table")
    return module


def bit_names(name, bits):
    if len(bits) == 1:
        return [name]
    return [f"{name}{index}" for index in range(len(bits))]


def clean(name):
    return re.sub(r"\W", "_", name)


def name_nets(module):
    """A SPICE name for every net bit: port bits first, then public wires, then n<bit>."""
    names, taken = {}, {"vdd", "vss"}

    def claim(bit, name):
        if isinstance(bit, str):
            raise NetlistError(f"net {name} is the constant '{bit}'; map constants to tie cells first")
        if bit in names:
            return
        if name.lower() in taken:
            name = f"{name}_n{bit}"
        if name.lower() in taken:
            raise NetlistError(f"net name {name} is used twice")
        names[bit] = name
        taken.add(name.lower())

    for port, entry in module["ports"].items():
        for bit, name in zip(entry["bits"], bit_names(clean(port), entry["bits"])):
            if bit in names:
                raise NetlistError(f"port bit {name} shares its net with port bit {names[bit]}; buffer one of them")
            claim(bit, name)
    for wire, entry in module["netnames"].items():
        if not entry.get("hide_name"):
            for bit, name in zip(entry["bits"], bit_names(clean(wire), entry["bits"])):
                if not isinstance(bit, str):
                    claim(bit, name)
    return names


#------------------------------------------------------------------------------
# SPICE text
#------------------------------------------------------------------------------

def port_list(module):
    ports = []
    for port, entry in module["ports"].items():
        if entry.get("direction") not in ("input", "output"):
            raise NetlistError(f"port {port} is {entry.get('direction')}; only inputs and outputs are mapped")
        ports += bit_names(clean(port), entry["bits"])
    return ports


def instance_lines(module, kit_pins, names):
    lines, sinks, counts = [], {}, {}
    for cell_name, cell in module["cells"].items():
        kind = cell.get("type", "")
        if not kind.startswith(CELL_PREFIX):
            raise NetlistError(f"cell {cell_name} is a {kind}, not a kit cell")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell_name} is a {kind}, which the kit SPICE file does not define")
        connections = cell.get("connections", {})
        directions = cell.get("port_directions", {})
        if extra := sorted(set(connections) - set(kit_pins[kind])):
            raise NetlistError(f"cell {cell_name} ({kind}) connects pin {extra[0]}, which the kit subcircuit lacks")

        short = kind[len(CELL_PREFIX):]
        instance = f"x{short}_{counts.get(short, 0)}"
        counts[short] = counts.get(short, 0) + 1
        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = connections.get(pin)
            if bits is None and directions.get(pin) == "output":
                nodes.append(f"{instance}_{pin.lower()}_open")
                continue
            if not bits or len(bits) != 1:
                raise NetlistError(f"cannot map pin {pin} of cell {cell_name} ({kind}): connected to {bits}")
            bit = bits[0]
            if isinstance(bit, str):
                raise NetlistError(f"pin {pin} of cell {cell_name} ({kind}) is tied to the constant '{bit}'; "
                                   "map constants to tie cells first")
            if bit not in names:
                if f"n{bit}" in names.values():
                    raise NetlistError(f"internal net n{bit} clashes with a wire of that name")
                names[bit] = f"n{bit}"
            nodes.append(names[bit])
            sinks.setdefault(names[bit], 0)
            if directions.get(pin) == "input":
                sinks[names[bit]] += 1
        lines.append(" ".join([instance, *nodes, kind]))
    return lines, sinks


def write_spice(module, kit_pins, top, source):
    names = name_nets(module)
    ports = port_list(module)
    instances, sinks = instance_lines(module, kit_pins, names)

    outputs = {name for port, entry in module["ports"].items() if entry["direction"] == "output"
               for name in bit_names(clean(port), entry["bits"])}
    for name in ports:
        sinks.setdefault(name, 0)
    loads = []
    for name in sorted(sinks):
        fanout = sinks[name] + (name in outputs)
        loads.append(f"cw_{name} {name} vss {WIRE_BASE_FF + WIRE_SINK_FF * fanout:g}f")

    rule = "*" + "-" * 78
    return "\n".join([
        rule,
        f"* {top}.spice    Gate-level netlist of {top} in kit cells",
        rule,
        f"* Written by scripts/gate_netlist.py from {source}",
        "",
        f".subckt {top} {' '.join(ports)} vdd vss",
        "",
        "* Cells",
        *instances,
        "",
        f"* Wire loads, {WIRE_BASE_FF:g} fF plus {WIRE_SINK_FF:g} fF a sink",
        *loads,
        "",
        f".ends {top}",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Map a Yosys JSON netlist onto the kit's SPICE subcircuits.")
    parser.add_argument("netlist", help="Yosys write_json output")
    parser.add_argument("--kit", required=True, help="the kit's standard-cell SPICE file")
    parser.add_argument("--top", required=True, help="module to write")
    parser.add_argument("--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)
    try:
        module = read_module(args.netlist, args.top)
        text = write_spice(module, read_kit_pins(args.kit), args.top, Path(args.netlist).name)
    except NetlistError as problem:
        print(f"gate_netlist: {problem}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
