#!/usr/bin/env python3
"""Whole converter on transistors: mean code and power at one level."""

import argparse
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import (  # noqa: E402
    CONTROLLERS, CONVERSION, PERIOD, RESET_RELEASE, run_converter)
from kowsar_logic_power import logic_power  # noqa: E402
from kowsar_model import characterize, compile_model, run_model  # noqa: E402
from kowsar_measure import (  # noqa: E402
    average_power, bench_folder, code_distance, ideal_code, mean_code_error, rising_edges,
    run_bench)

# The controller's hold after rst_n gives no done, so every code is measured.
MEASURED = 16
POWER_LEVEL = 0.0  # the power row's level


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--controller", choices=sorted(CONTROLLERS), default="rtl")
    parser.add_argument("--without-model", action="store_true",
                        help="skip the model's characterization and run, and the agreement")
    args = parser.parse_args()

    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, time, table = run_converter(folder, vdd, [level], MEASURED, args.controller)
    mean, error = mean_code_error(codes, level, 1, MEASURED)

    # power over the 16 conversions that end in the 16 dones
    done_edges = rising_edges(time, table["v(done)"], vdd / 2)
    power = average_power(time, table["energy"], done_edges[0] - CONVERSION,
                          done_edges[MEASURED - 1])

    # The co-simulated controller draws nothing, so its synthesized netlist's
    # own power is added from a short run of that netlist at the same corner.
    # That run costs over three minutes, so it is made only at tt and mid-scale,
    # where the power row is judged, and other runs print the analog power alone.
    print("codes: " + " ".join(str(code) for code in codes))
    print(f"mean code {mean:.4f} against {ideal_code(level):.4f}")
    print(f"signed error {error:+.4f} LSB")
    print(f"error_lsb = {abs(error):.4f}")
    print(f"code_distance_lsb = {code_distance(codes, level):.4f}")
    print(f"first done {(done_edges[0] - RESET_RELEASE) / PERIOD:.1f} clock cycles after rst_n release")
    if args.controller == "gates":
        print(f"power_mw = {power * 1e3:.4f}")
    else:
        print(f"analog_power_mw = {power * 1e3:.4f}")
        if os.environ["SIGNOFF_CORNER"] == "tt" and level == POWER_LEVEL:
            logic = logic_power(folder, vdd)
            print(f"logic_power_mw = {logic * 1e3:.4f}")
            print(f"power_mw = {(power + logic) * 1e3:.4f}")

    # the model at the same corner and level, characterized again here
    if args.without_model:
        print("model not run, so no agreement figure")
        return report_usage(args.controller)
    parameters = characterize(folder / "characterization")
    program = compile_model(folder / "model")
    model_codes = run_model(program, folder / "model", "level", parameters, MEASURED,
                            {"stimulus": "level", "level": level})
    model_mean, model_error = mean_code_error(model_codes, level, 1, MEASURED)
    print("model codes: " + " ".join(str(code) for code in model_codes))
    print(f"model mean code {model_mean:.4f}, signed error {model_error:+.4f} LSB")
    print(f"agreement_lsb = {abs(model_error - error):.4f}")

    return report_usage(args.controller)


def report_usage(controller):
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"controller {controller}, processor time {usage.ru_utime + usage.ru_stime:.1f} s")
    return 0


if __name__ == "__main__":
    run_bench("mean_code", main)
