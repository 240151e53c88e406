#!/usr/bin/env python3
"""Whole converter on transistors: mean code and power at one level."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import PERIOD, run_converter  # noqa: E402
from kowsar_measure import (  # noqa: E402
    average_power, bench_folder, ideal_code, mean_code_error, rising_edges, run_bench)

WARMUP = 2
MEASURED = 16


def main():
    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, time, table = run_converter(folder, vdd, [level], WARMUP + MEASURED)
    mean, error = mean_code_error(codes, level, 1 + WARMUP, WARMUP + MEASURED)

    # power over the 16 measured conversions, done edge to done edge
    done_edges = rising_edges(time, table["v(done)"], vdd / 2)
    power = average_power(time, table["energy"], done_edges[WARMUP - 1],
                          done_edges[WARMUP + MEASURED - 1])

    print("codes: " + " ".join(str(code) for code in codes))
    print(f"mean code {mean:.4f} against {ideal_code(level):.4f}")
    print(f"signed error {error:+.4f} LSB")
    print(f"error_lsb = {abs(error):.4f}")
    print(f"power_mw = {power * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    run_bench("mean_code", main)
