#!/usr/bin/env python3
"""Wiring capacitance on the comparator's inputs, from the extracted netlist."""

import math
import os
import re
import sys

CELL = "kowsar_comparator"
NETS = ("inp", "inn")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?$")


class WiringError(Exception):
    pass


def farads(text):
    """A SPICE capacitance such as 1.2e-16, 0.12f or 0.12fF."""
    match = NUMBER.match(text.lower())
    if not match:
        raise WiringError(f"{text!r} is not a capacitance")
    value = float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    if not math.isfinite(value) or value < 0:
        raise WiringError(f"{text!r} is not a capacitance")
    return value


def on_net(node, net):
    # With resistance extracted, the other pieces of a net are NET__N.
    return node == net or node.startswith(net + "__")


def input_wiring(path, cell=CELL, nets=NETS):
    """Every capacitor on each net inside the cell's subcircuit, summed, in fF.

    A capacitor between the two nets counts on both.
    """
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    inside = found = False
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1].lower() == cell
                found = found or inside
                continue
            if keyword == ".ends":
                inside = False
                continue
            if not inside or not keyword.startswith("c"):
                continue
            if len(fields) < 4:
                raise WiringError(f"{path}:{number}: capacitor without a value")
            try:
                value = farads(fields[3])
            except WiringError as problem:
                raise WiringError(f"{path}:{number}: {problem}") from None
            for net in nets:
                ends = [on_net(node, net) for node in fields[1:3]]
                if any(ends) and not all(ends):
                    totals[net] += value
                    counts[net] += 1
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    for net in nets:
        if not counts[net]:
            raise WiringError(f"{path}: no capacitor on {net} in {cell}")
    return {net: total * 1e15 for net, total in totals.items()}


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    wiring = input_wiring(path)
    print(f"inp_fF = {wiring['inp']:.4f}")
    print(f"inn_fF = {wiring['inn']:.4f}")
    print(f"imbalance_fF = {abs(wiring['inp'] - wiring['inn']):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WiringError, KeyError, OSError) as problem:
        print(f"cmp_wiring: {problem}", file=sys.stderr)
        sys.exit(1)
