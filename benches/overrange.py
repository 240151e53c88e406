#!/usr/bin/env python3
"""Whole converter driven to both end codes and back to mid-scale."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import run_converter  # noqa: E402
from kowsar_measure import bench_folder, recovery_failures, run_bench  # noqa: E402

# two warm-up conversions, then +1.2 V, mid-scale, -1.2 V and mid-scale again
LEVELS = [0.0] * 2 + [0.5] * 3 + [0.0] * 3 + [-0.5] * 3 + [0.0] * 3
TOLERANCE = 3


def main():
    folder = bench_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, _, _ = run_converter(folder, vdd, LEVELS, len(LEVELS))
    failures = recovery_failures(codes, LEVELS, TOLERANCE)
    print("levels: " + " ".join(f"{level:+.2f}" for level in LEVELS))
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"recovery_failures = {failures}")
    return 0


if __name__ == "__main__":
    run_bench("overrange", main)
