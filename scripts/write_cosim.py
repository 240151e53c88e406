#!/usr/bin/env python3
"""Write the co-simulated kowsar_ctrl: the RTL in d_cosim behind kit cells."""

import argparse
import pathlib
import re
import sys

from write_spice import (BUFFER, CONSTANTS, NetlistError, port_bits, read_module,
                         read_pin_orders)

OUTPUT_PINS = {"X", "Y", "Q", "Q_N"}
POWER_PINS = {"VPWR": "drive", "VPB": "drive", "VGND": "vss", "VNB": "vss"}
INPUTS = ["clk", "rst_n", "pd", "dec"]

# Carried inverted, so that d_cosim's 0 at the operating point is their reset value of 1
INVERTED = ["track", "xfer", "clear"]

# Delays, which all default to 1 ns in XSPICE
INPUT_DELAY = 10e-12
LOGIC_DELAY = 100e-12
OUTPUT_EDGE = 100e-12


def drive_of(cell):
    """Drive strength in a kit cell's name, at least 1."""
    match = re.search(r"_(\d+)$", cell)
    if not match:
        raise NetlistError(f"cell {cell} has no drive strength in its name")
    return max(1, int(match.group(1)))


def output_cell(kind, drive, orders):
    """The smallest kit buffer or inverter of at least the given drive."""
    sizes = sorted(int(name.rsplit("_", 1)[1]) for name in orders
                   if re.fullmatch(rf"sky130_fd_sc_hd__{kind}_\d+", name))
    for size in sizes:
        if size >= drive:
            return f"sky130_fd_sc_hd__{kind}_{size}"
    raise NetlistError(f"no kit {kind} of drive {drive} or more")


def port_drivers(module):
    """Map each output port bit's name to the cell type that drives it."""
    drivers = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if pin in OUTPUT_PINS and len(bits) == 1:
                drivers.setdefault(bits[0], cell["type"])

    result = {}
    seen = set()
    for name, port in module["ports"].items():
        if port["direction"] != "output":
            continue
        for bit_name, bit in port_bits(name, port):
            if bit in CONSTANTS:
                raise NetlistError(f"output {bit_name} is a constant")
            if bit in seen:
                result[bit_name] = BUFFER
            elif bit in drivers:
                result[bit_name] = drivers[bit]
            else:
                raise NetlistError(f"output {bit_name} has no driving cell")
            seen.add(bit)
    return result


def readers_of(module, port_name):
    """(cell type, pin) of every cell input that reads a one-bit input port."""
    bits = module["ports"][port_name]["bits"]
    if len(bits) != 1:
        raise NetlistError(f"port {port_name} is not one bit")
    readers = []
    for cell in module["cells"].values():
        for pin, connected in cell["connections"].items():
            if pin not in OUTPUT_PINS and connected == bits:
                readers.append((cell["type"], pin))
    if not readers:
        raise NetlistError(f"nothing reads {port_name}")
    return readers


def write_cosim(netlist_path, kit_path, vvp_path, top="kowsar_ctrl"):
    top, module = read_module(netlist_path, top)
    orders = read_pin_orders(kit_path)

    ports = list(module["ports"].items())
    names = [bit_name for name, port in ports for bit_name, _ in port_bits(name, port)]
    inputs = [bit_name for name, port in ports if port["direction"] == "input"
              for bit_name, _ in port_bits(name, port)]
    outputs = [bit_name for name, port in ports if port["direction"] == "output"
               for bit_name, _ in port_bits(name, port)]
    if inputs != INPUTS:
        raise NetlistError(f"inputs are {' '.join(inputs)}, expected {' '.join(INPUTS)}")
    missing = [name for name in INVERTED if name not in outputs]
    if missing:
        raise NetlistError(f"no output {', '.join(missing)}")
    drivers = port_drivers(module)

    def logic_name(name):
        return f"{name}_n" if name in INVERTED else name

    lines = [f"* {top} for co-simulation, written by scripts/write_cosim.py from {netlist_path}",
             f".subckt {top} {' '.join(names)} vdd vss", ""]

    lines += ["* inputs at half the supply",
              f"ain [{' '.join(inputs)}] [{' '.join(f'{name}_d' for name in inputs)}] "
              f"{top}_in", ""]

    lines += ["* RTL in Icarus",
              f"alogic [{' '.join(f'{name}_d' for name in inputs)}] "
              f"[{' '.join(f'{logic_name(name)}_d' for name in outputs)}] {top}_logic", ""]

    lines += ["* outputs into kit cells of the netlist's drive",
              f"aout [{' '.join(f'{logic_name(name)}_d' for name in outputs)}] "
              f"[{' '.join(f'{logic_name(name)}_a' for name in outputs)}] {top}_out"]
    for count, name in enumerate(outputs, 1):
        kind = "inv" if name in INVERTED else "buf"
        cell = output_cell(kind, drive_of(drivers[name]), orders)
        pins = {"A": f"{logic_name(name)}_a", "X": name, "Y": name}
        nodes = [POWER_PINS.get(pin) or pins[pin] for pin in orders[cell]]
        lines.append(f"xout{count} {' '.join(nodes)} {cell}")
    lines.append("")

    lines.append("* dec load, every cell input that reads dec in the netlist")
    for count, (cell, dec_pin) in enumerate(readers_of(module, "dec"), 1):
        if cell not in orders:
            raise NetlistError(f"cell {cell} is not in {kit_path}")
        nodes = []
        for pin in orders[cell]:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
            elif pin == dec_pin:
                nodes.append("dec")
            elif pin in OUTPUT_PINS:
                nodes.append(f"dec_load{count}_{pin.lower()}")
            else:
                nodes.append("vss")
        lines.append(f"xdec{count} {' '.join(nodes)} {cell}")
    lines.append("")

    lines += [
        "* The output and load cells draw from a supply of their own, so that the",
        "* power figure counts the controller once, from its synthesized netlist.",
        "Edrive drive vss vdd vss 1", "",
        f".model {top}_in adc_bridge(in_low={{ctrl_vdd/2}} in_high={{ctrl_vdd/2}}",
        f"+ rise_delay={INPUT_DELAY:g} fall_delay={INPUT_DELAY:g})",
        f".model {top}_logic d_cosim(simulation=\"ivlng\" sim_args=[\"{vvp_path}\"]",
        f"+ delay={LOGIC_DELAY:g})",
        f".model {top}_out dac_bridge(out_low=0 out_high={{ctrl_vdd}}",
        f"+ t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g})",
        f".ends {top}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("kit", help="sky130_fd_sc_hd.spice")
    parser.add_argument("vvp", help="compiled co-simulation top")
    parser.add_argument("output", help="SPICE file to write")
    args = parser.parse_args()

    vvp = pathlib.Path(args.vvp).resolve()
    try:
        text = write_cosim(args.netlist, args.kit, vvp)
    except (NetlistError, OSError) as error:
        sys.exit(f"write_cosim: error: {error}")
    except (KeyError, TypeError, AttributeError) as error:
        sys.exit(f"write_cosim: error: malformed netlist {args.netlist} ({error!r})")
    with open(args.output, "w") as output:
        output.write(text)


if __name__ == "__main__":
    main()
