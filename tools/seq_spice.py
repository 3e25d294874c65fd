#!/usr/bin/env python3
"""Write the synthesised sequencer netlist (Yosys JSON) as a SPICE subcircuit of kit cells."""

import argparse
import json
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def kit_spice_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --kit file was given")
    return Path(root) / KIT_SPICE


def read_kit_pins(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read kit netlist {path}: {error.strerror}") from None

    # Join continuation lines before looking for .subckt cards
    text = re.sub(r"\n\+", " ", text)
    pins = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt cards in kit netlist {path}")
    return pins


def load_module(path, top):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise NetlistError(f"cannot read netlist {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise NetlistError(f"{path} is not a JSON netlist: {error}") from None

    modules = data.get("modules") if isinstance(data, dict) else None
    if not isinstance(modules, dict) or top not in modules:
        raise NetlistError(f"{path} holds no module {top}")
    module = modules[top]
    for key in ("ports", "cells", "netnames"):
        if not isinstance(module.get(key), dict):
            raise NetlistError(f"module {top} in {path} has no {key}")
    return module


def spice_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name.replace("[", "_").replace("]", ""))


def single_bit(bits, what):
    if not isinstance(bits, list) or len(bits) != 1:
        raise NetlistError(f"{what} is not a single bit: {bits!r}")
    bit = bits[0]
    if isinstance(bit, str):
        raise NetlistError(f"{what} is tied to constant {bit!r}, which needs a tie cell")
    if not isinstance(bit, int):
        raise NetlistError(f"{what} has a garbled connection: {bit!r}")
    return bit


def name_nets(module):
    names = {}
    taken = set(SUPPLIES.values())

    # Port nets first, so that ports keep their own names
    for port, info in module["ports"].items():
        name = spice_name(port)
        if name in taken:
            raise NetlistError(f"port {port} clashes with a supply or another port")
        bit = single_bit(info.get("bits"), f"port {port}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {port} share a net and need a buffer between them")
        names[bit] = name
        taken.add(name)

    # Public wire names where they are unique, numbered nets otherwise
    for net, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        bits = info.get("bits", [])
        for index, bit in enumerate(bits):
            if not isinstance(bit, int) or bit in names:
                continue
            name = spice_name(f"{net}_{index}" if len(bits) > 1 else net)
            if name not in taken:
                names[bit] = name
                taken.add(name)
    return names, taken


def convert(module, kit_pins, top, port_order=None):
    ports = list(module["ports"])
    if port_order is not None:
        if sorted(port_order) != sorted(ports):
            raise NetlistError(f"module ports {ports} do not match the requested {port_order}")
        ports = port_order

    names, taken = name_nets(module)

    def net(bit):
        if bit not in names:
            name = f"n{bit}"
            while name in taken:
                name += "_"
            names[bit] = name
            taken.add(name)
        return names[bit]

    # Drivers of every net
    drivers = {}
    for port, info in module["ports"].items():
        if info.get("direction") == "input":
            drivers[info["bits"][0]] = f"input {port}"
    for cell, info in module["cells"].items():
        directions = info.get("port_directions")
        if not isinstance(directions, dict):
            raise NetlistError(f"cell {cell} carries no pin directions")
        for pin, bits in info.get("connections", {}).items():
            if directions.get(pin) != "output":
                continue
            bit = single_bit(bits, f"pin {pin} of {cell}")
            if bit in drivers:
                raise NetlistError(f"net of {cell}.{pin} is also driven by {drivers[bit]}")
            drivers[bit] = f"{cell}.{pin}"

    for port, info in module["ports"].items():
        if info.get("direction") == "output" and info["bits"][0] not in drivers:
            raise NetlistError(f"output {port} is undriven")

    # One X card per cell, pins in kit order
    cards = []
    instances = set()
    for count, (cell, info) in enumerate(module["cells"].items()):
        kind = info.get("type", "")
        if kind not in kit_pins:
            raise NetlistError(f"cell {cell} is of type {kind!r}, which the kit does not have")
        connections = info.get("connections", {})
        unknown = set(connections) - set(kit_pins[kind])
        if unknown:
            raise NetlistError(f"cell {cell} ({kind}) has pins {sorted(unknown)} that the kit cell lacks")

        instance = f"X{spice_name(cell)}" if not info.get("hide_name") else f"Xu{count}"
        if instance in instances:
            instance = f"Xu{count}"
        instances.add(instance)

        nodes = []
        for pin in kit_pins[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                bit = single_bit(connections[pin], f"pin {pin} of {cell}")
                if info["port_directions"].get(pin) != "output" and bit not in drivers:
                    raise NetlistError(f"pin {pin} of {cell} ({kind}) sits on an undriven net")
                nodes.append(net(bit))
            elif info["port_directions"].get(pin) == "output":
                nodes.append(f"{instance}_{pin}")
                taken.add(nodes[-1])
            else:
                raise NetlistError(f"pin {pin} of {cell} ({kind}) is not connected")
        cards.append(" ".join([instance, *nodes, kind]))

    header = f".subckt {top} " + " ".join(spice_name(port) for port in ports) + " vdd vss"
    return [header, *cards, f".ends {top}"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    parser.add_argument("--top", default="pp_seq")
    parser.add_argument("--ports", help="subcircuit port order, space separated, supplies excluded")
    parser.add_argument("--kit", help="kit cell netlist, found through PDK_ROOT by default")
    args = parser.parse_args(argv)

    try:
        kit_pins = read_kit_pins(args.kit or kit_spice_path())
        module = load_module(args.netlist, args.top)
        port_order = args.ports.split() if args.ports else None
        lines = convert(module, kit_pins, args.top, port_order)
    except NetlistError as error:
        print(f"seq_spice: error: {error}", file=sys.stderr)
        return 1

    source = args.netlist
    rtl = str(module.get("attributes", {}).get("src", "")).split(":")[0]
    if rtl:
        source += f" ({rtl})"
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* Generated by tools/seq_spice.py from {source}, do not edit\n"
                      + "\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
