#!/usr/bin/env python3
"""Top-plate parasitics and bit-line coupling of the unit array, from the extracted netlist."""

import os
import sys

from cmp_wiring import WiringError, farads, on_net

CELL = "kowsar_cdac_array"
SIDES = ("p", "n")


def bottom_side(node):
    """The side of a bottom-plate net (botp_b7 is on p), or None."""
    for side in SIDES:
        if node.startswith(f"bot{side}_"):
            return side
    return None


def top_side(node):
    for side in SIDES:
        if on_net(node, f"top{side}"):
            return side
    return None


def array_wiring(path, cell=CELL):
    """Sums in fF of the capacitors on each top plate.

    ground: to every net that is neither a bottom plate nor the other top plate.
    own: to the bottom plates of the same side, beyond the units.
    cross: to each bottom plate of the other side, the largest one.
    between: from one top plate to the other.
    """
    figures = {side: {"ground": 0.0, "own": 0.0, "cross": 0.0} for side in SIDES}
    cross = {side: {} for side in SIDES}
    between = 0.0
    inside = found = False
    seen = {side: 0 for side in SIDES}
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
                value = farads(fields[3]) * 1e15
            except WiringError as problem:
                raise WiringError(f"{path}:{number}: {problem}") from None
            nodes = fields[1:3]
            tops = [top_side(node) for node in nodes]
            if all(tops):
                if tops[0] != tops[1]:
                    between += value
                    for side in SIDES:
                        seen[side] += 1
                continue
            for end, other in ((0, 1), (1, 0)):
                side = tops[end]
                if side is None:
                    continue
                seen[side] += 1
                plate = bottom_side(nodes[other])
                if plate is None:
                    figures[side]["ground"] += value
                elif plate == side:
                    figures[side]["own"] += value
                else:
                    cross[side][nodes[other]] = cross[side].get(nodes[other], 0.0) + value
    if not found:
        raise WiringError(f"{path}: no subcircuit {cell}")
    for side in SIDES:
        if not seen[side]:
            raise WiringError(f"{path}: no capacitor on top{side} in {cell}")
        figures[side]["cross"] = max(cross[side].values(), default=0.0)
    return figures, between


def main(argv):
    path = argv[1] if len(argv) > 1 else os.environ["SIGNOFF_NETLIST"]
    figures, between = array_wiring(path)
    for side in SIDES:
        print(f"top{side}_ground_fF = {figures[side]['ground']:.4f}")
        print(f"top{side}_own_bottoms_fF = {figures[side]['own']:.4f}")
    print(f"top_ground_fF = {max(figures[side]['ground'] for side in SIDES):.4f}")
    print(f"cross_coupling_fF = {max(figures[side]['cross'] for side in SIDES):.4f}")
    print(f"top_to_top_fF = {between:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (WiringError, KeyError, OSError) as problem:
        print(f"cdac_wiring: {problem}", file=sys.stderr)
        sys.exit(1)
