#!/usr/bin/env python3
"""Real-number model at the corner: SNDR of a tone and missing codes of a ramp."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_measure import bench_folder, missing_codes, run_bench, sndr_db  # noqa: E402
from kowsar_model import characterize, compile_model, run_model  # noqa: E402

# -1 dBFS tone of 127 cycles in 8192 conversions, 31.0 kHz at 2 MS/s
RECORD = 8192
WARMUP = 16
CYCLES = 127
BAND_BINS = 512
TONE = {"stimulus": "tone", "amplitude": 10 ** (-1 / 20), "cycles": CYCLES, "period": RECORD}

# ramp from 2 LSB below to 2 LSB above full scale, about 18 hits a code
RAMP_CONVERSIONS = 4680
RAMP = {"stimulus": "ramp", "from": -0.5 - 2 / 256, "to": 0.5 + 2 / 256}


def tone_sndr(program, folder, name, parameters, hold_clear):
    codes = run_model(program, folder, name, parameters, WARMUP + RECORD, TONE,
                      seed=1, hold_clear=hold_clear)
    return sndr_db(codes[WARMUP:], CYCLES, BAND_BINS)


def main():
    folder = bench_folder()
    parameters = characterize(folder)
    for name, value in parameters.items():
        print(f"{name}: {value:.6g}")

    program = compile_model(folder / "model")
    shaped = tone_sndr(program, folder / "model", "tone", parameters, False)
    plain = tone_sndr(program, folder / "model", "tone_plain", parameters, True)
    # The ramp runs without noise, so that noise cannot dither a code of no
    # width into view. Missing codes are a property of the weights.
    quiet = dict(parameters, comparator_noise=0.0, input_noise=0.0, feedback_noise=0.0)
    ramp = run_model(program, folder / "model", "ramp", quiet, RAMP_CONVERSIONS, RAMP,
                     hold_clear=True)
    missing = missing_codes(ramp)

    print("missing: " + (" ".join(str(code) for code in missing) or "none"))
    print(f"sndr_db = {shaped:.2f}")
    print(f"sndr_plain_db = {plain:.2f}")
    print(f"missing_codes = {len(missing)}")
    return 0


if __name__ == "__main__":
    run_bench("model", main)
