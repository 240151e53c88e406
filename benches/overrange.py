#!/usr/bin/env python3
"""Whole converter driven to both end codes and back, then powered down and restarted."""

import math
import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import CONVERSION, HOLD, PERIOD, conversion_start, run_converter  # noqa: E402
from kowsar_logic_power import logic_power  # noqa: E402
from kowsar_measure import (  # noqa: E402
    MeasureError, average_power, bench_folder, code_distance, landing_conversion,
    recovery_failures, rising_edges, run_bench)

# +1.2 V, mid-scale, -1.2 V and mid-scale again
LEVELS = [0.5] * 3 + [0.0] * 3 + [-0.5] * 3 + [0.0] * 3
TOLERANCE = 3

# pd goes high half a cycle into the conversion after the last level, once its
# code has been read, and falls on a falling edge 1 us later
DOWN_START = conversion_start(len(LEVELS)) + PERIOD / 2
DOWN_RELEASE = DOWN_START + 1e-6
DOWN_WINDOW = 0.5e-6

# pd_recovery counts conversions from pd release, the hold's among them, so a
# longer hold leaves fewer codes to land in
HOLD_CONVERSIONS = math.ceil(HOLD / CONVERSION - 1e-9)
RECOVERY_LIMIT = 6
AFTER_RELEASE = RECOVERY_LIMIT - HOLD_CONVERSIONS + 2

SUPPLIES = {"vdd": "i(Vdd)", "vrefp": "i(Vrefp_src)", "vrefn": "i(Vrefn_src)"}


def processor_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def mean_current(time, current, start, stop):
    """Mean current drawn from a source, from ngspice's branch current."""
    charge = [0.0]
    for index in range(1, len(time)):
        step = time[index] - time[index - 1]
        charge.append(charge[-1] - step * (current[index] + current[index - 1]) / 2)
    return average_power(time, charge, start, stop)


def split_codes(time, done, codes, vdd):
    """Codes before pd and after its release, with the restart's timing checked."""
    edges = rising_edges(time, done, vdd / 2)[:len(codes)]
    before = [code for edge, code in zip(edges, codes) if edge < DOWN_START]
    after = [code for edge, code in zip(edges, codes) if edge > DOWN_RELEASE]
    if len(before) + len(after) != len(codes):
        raise MeasureError("done rose while pd was high")
    if len(before) != len(LEVELS):
        raise MeasureError(f"{len(before)} codes before pd, {len(LEVELS)} expected")

    # The first done after release must come from the conversion that the
    # reset synchronizer starts, not from a converter that never stopped.
    first = edges[len(before)] if after else None
    expected = conversion_start(0, DOWN_RELEASE) + 11 * PERIOD
    if first is None or abs(first - expected) > PERIOD / 4:
        raise MeasureError(f"first done after release at {first}, expected near {expected:g} s")
    return before, after, first


def main():
    folder = bench_folder()
    vdd = float(os.environ["SIGNOFF_VDD"])
    codes, time, table = run_converter(
        folder, vdd, LEVELS, len(LEVELS), probes=list(SUPPLIES.values()),
        power_down=(DOWN_START, DOWN_RELEASE, AFTER_RELEASE))
    converter_seconds = processor_seconds()
    before, after, first_done = split_codes(time, table["v(done)"], codes, vdd)

    failures = recovery_failures(before, LEVELS, TOLERANCE)
    print("levels: " + " ".join(f"{level:+.2f}" for level in LEVELS))
    print("codes: " + " ".join(str(code) for code in before))
    print(f"recovery_failures = {failures}")

    # supply current over the end of the down window
    parts = {name: mean_current(time, table[column], DOWN_RELEASE - DOWN_WINDOW, DOWN_RELEASE)
             for name, column in SUPPLIES.items()}
    parts["logic"] = logic_power(folder, vdd, mode="down") / vdd
    for name, current in parts.items():
        print(f"down_{name}_ua = {current * 1e6:.4f}")
    print(f"down_current_ua = {sum(parts.values()) * 1e6:.4f}")

    # restart at mid-scale
    print("codes after pd release: " + " ".join(str(code) for code in after))
    latency = first_done - DOWN_RELEASE
    print(f"first done {latency / PERIOD:.1f} clock cycles after pd release")
    print(f"pd_latency_us = {latency * 1e6:.4f}")
    print(f"pd_code_distance_lsb = {code_distance(after, 0.0):.4f}")
    landing = landing_conversion(after, 0.0, TOLERANCE, AFTER_RELEASE)
    if landing > AFTER_RELEASE:
        print(f"none of the {AFTER_RELEASE} codes after the hold landed within {TOLERANCE} of 128")
    print(f"pd_recovery_conversions = {HOLD_CONVERSIONS + landing}")

    print(f"processor time {converter_seconds:.1f} s converter, "
          f"{processor_seconds() - converter_seconds:.1f} s logic")
    return 0


if __name__ == "__main__":
    run_bench("overrange", main)
