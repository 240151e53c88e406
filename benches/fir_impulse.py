#!/usr/bin/env python3
"""Loop-filter zero from the transistor impulse bench, run from conversion 2 on."""

import os
import pathlib
import subprocess
import sys

BENCHES = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
from kowsar_measure import MeasureError, bench_folder, read_printed, run_bench  # noqa: E402
from kowsar_model import run_handed_over  # noqa: E402

READINGS = ["res_zero", "top_zero", "res_pulse", "top_pulse", "residue_mv"]


def main():
    folder = bench_folder()

    # settle at a coarse step, then the readings at 0.2 ns
    log = run_handed_over(folder, "model_impulse")
    values = read_printed(log, READINGS)
    for name in READINGS:
        print(f"{name} = {values[name]:.9g}")

    # the zero as the plain impulse deck's post script reads it
    environment = dict(os.environ, SIGNOFF_DIR=str(log.parent))
    result = subprocess.run([sys.executable, str(BENCHES / "fir_zero.py")],
                            env=environment, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise MeasureError(result.stderr.strip() or "fir_zero.py failed")
    return 0


if __name__ == "__main__":
    run_bench("fir_impulse", main)
