#!/usr/bin/env python3
"""Co-simulated converter at one timestep tolerance, against trtol=1."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import PERIOD, conversion_start, run_converter  # noqa: E402
from kowsar_measure import (  # noqa: E402
    bench_folder, interpolate, mean_code_error, run_bench)

WARMUP = 2
MEASURED = 16
OUTPUTS = ["v(xadc.xfir.outp)", "v(xadc.xfir.outn)"]


def main():
    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    trtol = float(os.environ["SIGNOFF_TRTOL"])
    options = f".options klu trtol={trtol:g} xtrtol={trtol:g}"
    codes, time, table = run_converter(folder, vdd, [level], WARMUP + MEASURED,
                                       probes=OUTPUTS, options=options)
    _, error = mean_code_error(codes, level, 1 + WARMUP, WARMUP + MEASURED)

    # OTA output common mode late in k11, after the last refresh edge
    common = [(a + b) / 2 for a, b in zip(table[OUTPUTS[0]], table[OUTPUTS[1]])]
    samples = [interpolate(time, common, conversion_start(index) + 11.5 * PERIOD)
               for index in range(WARMUP + MEASURED)]

    print("codes: " + " ".join(str(code) for code in codes))
    print("common_mode_mv: " + " ".join(f"{sample * 1e3:.1f}" for sample in samples))
    print(f"signed_error_lsb = {error:+.4f}")
    print(f"common_mode_final_mv = {samples[-1] * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    run_bench("timestep_study", main)
