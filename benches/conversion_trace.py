#!/usr/bin/env python3
"""Converter run with the comparator input, dec and the DAC bits recorded."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import run_converter  # noqa: E402
from kowsar_measure import bench_folder, run_bench  # noqa: E402

CONVERSIONS = 8
PROBES = (["v(xadc.topp)", "v(xadc.topn)", "v(xadc.cmp_clk)", "v(xadc.dec)"]
          + [f"v(xadc.dac{bit})" for bit in range(8)])


def main():
    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, _, _ = run_converter(folder, vdd, [level], CONVERSIONS, "rtl", probes=PROBES)
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"conversions = {len(codes)}")
    return 0


if __name__ == "__main__":
    run_bench("conversion_trace", main)
