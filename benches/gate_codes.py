#!/usr/bin/env python3
"""Whole converter with the synthesized controller on transistors, codes against ideal."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import run_converter  # noqa: E402
from kowsar_measure import bench_folder, code_failures, ideal_code, run_bench  # noqa: E402

MEASURED = 3
TOLERANCE = 2


def main():
    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, _, _ = run_converter(folder, vdd, [level], MEASURED, "gates")
    failures = code_failures(codes, level, TOLERANCE, MEASURED)
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"ideal code {ideal_code(level):.4f}, tolerance {TOLERANCE} LSB")
    print(f"code_failures = {failures}")
    return 0


if __name__ == "__main__":
    run_bench("gate_codes", main)
