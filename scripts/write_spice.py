#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sky130_fd_sc_hd cells as a flat SPICE subcircuit."""

import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS = {"0": "vss", "1": "vdd"}
BUFFER = "sky130_fd_sc_hd__buf_2"
TIE = "sky130_fd_sc_hd__conb_1"


class NetlistError(Exception):
    pass


def read_pin_orders(path):
    """Map each .subckt name in the kit file to its pin list."""
    orders = {}
    with open(path) as kit:
        text = re.sub(r"\n\+", " ", kit.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            orders[words[1]] = words[2:]
    return orders


def read_module(path, top):
    try:
        with open(path) as netlist:
            modules = json.load(netlist)["modules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"cannot read JSON netlist {path}: {error}")

    designs = {name: module for name, module in modules.items()
               if not module.get("attributes", {}).get("blackbox")}
    if top is None:
        if len(designs) != 1:
            raise NetlistError(f"{path} holds {len(designs)} modules, name one with --top")
        top = next(iter(designs))
    if top not in designs:
        raise NetlistError(f"module {top} not found in {path}")
    return top, designs[top]


def port_bits(name, port):
    """Yield (spice name, bit) for one port, MSB first."""
    bits = port["bits"]
    if len(bits) == 1:
        yield name, bits[0]
        return
    offset = port.get("offset", 0)
    for i in reversed(range(len(bits))):
        index = offset + (len(bits) - 1 - i if port.get("upto") else i)
        yield f"{name}{index}", bits[i]


def write_spice(netlist_path, kit_path, top=None):
    top, module = read_module(netlist_path, top)
    orders = read_pin_orders(kit_path)

    ports = [(name, port) for name, port in module["ports"].items()]
    inputs = [bit for name, port in ports if port["direction"] == "input"
              for bit in port_bits(name, port)]
    outputs = [bit for name, port in ports if port["direction"] == "output"
               for bit in port_bits(name, port)]
    if len(inputs) + len(outputs) != sum(len(port["bits"]) for _, port in ports):
        raise NetlistError("inout ports are not supported")

    # net names, inputs first
    nets = {}
    extra = []
    for name, bit in inputs + outputs:
        if bit in CONSTANTS:
            extra.append((TIE, {"HI" if bit == "1" else "LO": name}))
        elif bit in nets:
            extra.append((BUFFER, {"A": nets[bit], "X": name}))
        else:
            nets[bit] = name

    internal = set()

    def net(bit, where):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        if isinstance(bit, int):
            if bit not in nets:
                internal.add(f"n{bit}")
            return nets.get(bit, f"n{bit}")
        raise NetlistError(f"{where} is connected to undefined value '{bit}'")

    instances = []
    for name, cell in module["cells"].items():
        pins = {}
        for pin, bits in cell["connections"].items():
            if len(bits) != 1:
                raise NetlistError(f"{name}: pin {pin} is {len(bits)} bits wide")
            pins[pin] = net(bits[0], f"{name} pin {pin}")
        instances.append((cell["type"], pins))
    instances += extra

    # instance lines, pins in kit order
    lines = []
    for count, (cell, pins) in enumerate(instances, 1):
        if cell not in orders:
            raise NetlistError(f"cell {cell} is not in {kit_path}")
        order = orders[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"cell {cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(pins[pin])
            elif cell == TIE:
                nodes.append(f"unused{count}")
            else:
                raise NetlistError(f"cell {cell} pin {pin} cannot be mapped")
        lines.append(f"X{count} {' '.join(nodes)} {cell}")

    names = [bit_name for name, port in ports for bit_name, _ in port_bits(name, port)]
    if len(set(names)) != len(names):
        raise NetlistError("port bits do not have distinct SPICE names")
    clashes = (internal | {"vdd", "vss"}) & set(names)
    if clashes:
        raise NetlistError(f"net {sorted(clashes)[0]} has the name of a port")
    return "\n".join([f"* {top}, flat netlist of sky130_fd_sc_hd cells",
                      f".subckt {top} {' '.join(names)} vdd vss",
                      *lines, f".ends {top}", ""])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", help="module to write")
    args = parser.parse_args()

    try:
        text = write_spice(args.netlist, args.kit, args.top)
    except (NetlistError, OSError) as error:
        sys.exit(f"write_spice: error: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        sys.exit(f"write_spice: error: malformed netlist {args.netlist} ({error!r})")
    with open(args.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
