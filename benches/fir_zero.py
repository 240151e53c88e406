#!/usr/bin/env python3
"""Loop-filter zero from the impulse bench's four top-plate readings."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_measure import bench_folder, read_printed, run_bench, zero_error_pct  # noqa: E402

# C1/C2 * Ccdac/(Ccdac + C1) in units, with C1 = C2 = 16 and Ccdac = 256
ZERO_IDEAL = 256 / 272


def main():
    folder = bench_folder()
    values = read_printed(folder / "run.log", ["res_zero", "top_zero", "res_pulse", "top_pulse"])
    measured, error = zero_error_pct(values, ZERO_IDEAL)
    print(f"zero_measured = {measured:.6f}")
    print(f"zero_error_pct = {error:.4f}")
    return 0


if __name__ == "__main__":
    run_bench("fir_zero", main)
