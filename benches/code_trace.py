#!/usr/bin/env python3
"""mean_code's conversions with the comparator input recorded, for one controller."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import CONTROLLERS, run_converter  # noqa: E402
from kowsar_measure import bench_folder, rising_edges, interpolate, run_bench  # noqa: E402

CONVERSIONS = 18
PROBES = ["v(xadc.topp)", "v(xadc.topn)", "v(xadc.cmp_clk)"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", choices=sorted(CONTROLLERS), required=True)
    args = parser.parse_args()

    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, time, table = run_converter(folder, vdd, [level], CONVERSIONS, args.controller,
                                       probes=PROBES)

    # comparator input at each decision, eight a conversion
    difference = [p - n for p, n in zip(table[PROBES[0]], table[PROBES[1]])]
    edges = rising_edges(time, table[PROBES[2]], vdd / 2)
    with open(folder / "decisions.txt", "w") as output:
        for index, edge in enumerate(edges):
            output.write(f"{index // 8} {index % 8} {edge:.6e} "
                         f"{interpolate(time, difference, edge):.6e}\n")
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"decisions: {len(edges)}")
    return 0


if __name__ == "__main__":
    run_bench("code_trace", main)
