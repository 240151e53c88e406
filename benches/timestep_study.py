#!/usr/bin/env python3
"""Co-simulated converter at one timestep tolerance and largest step, side by side."""

import os
import pathlib
import resource
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from kowsar_converter import (  # noqa: E402
    CONTROLLERS, FULL_SCALE, PERIOD, conversion_start, run_converter)
from kowsar_measure import (  # noqa: E402
    MeasureError, bench_folder, compare_study, interpolate, mean_code_error, read_study,
    read_usage, run_bench)

MEASURED = 16
OUTPUTS = ["v(xadc.xfir.outp)", "v(xadc.xfir.outn)"]
TOP_PLATES = ["v(xadc.topp)", "v(xadc.topn)"]

# residue instant
# Late in k10: the last trial's DAC edge and the comparator's reset came at
# the k10 rising edge, and the az switches open only at k11, which kicks
# charge through C1 onto the top plates.
RESIDUE_AT = 10.9 * PERIOD

# Top-plate gain g from cdac_weights at tt. ff_hot reads 0.896, 0.9% less,
# which moves a 0.05 LSB difference by under 0.001 LSB, so one figure serves.
TOP_GAIN = 0.904
TOP_LSB = FULL_SCALE / 256 * TOP_GAIN


def simulate():
    folder = bench_folder()
    level = float(os.environ["SIGNOFF_LEVEL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    controller = "gates" if float(os.environ.get("SIGNOFF_GATES", "0")) else "rtl"
    conversions = int(float(os.environ.get("SIGNOFF_CONVERSIONS", MEASURED)))
    _, default_options, default_step = CONTROLLERS[controller]
    trtol = os.environ.get("SIGNOFF_TRTOL")
    if trtol:
        options = f".options klu trtol={float(trtol):g} xtrtol={float(trtol):g}"
    else:
        options = default_options
    if os.environ.get("SIGNOFF_BYPASS"):
        options += f" bypass={int(float(os.environ['SIGNOFF_BYPASS']))}"
    step_ns = os.environ.get("SIGNOFF_MAX_STEP_NS")
    max_step = float(step_ns) * 1e-9 if step_ns else default_step

    codes, time, table = run_converter(folder, vdd, [level], conversions, controller,
                                       probes=OUTPUTS + TOP_PLATES, options=options,
                                       max_step=max_step)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    timepoints, analysis = read_usage(folder / "converter.log")
    _, error = mean_code_error(codes, level, 1, conversions)

    # residue after the last trial
    difference = [p - n for p, n in zip(table[TOP_PLATES[0]], table[TOP_PLATES[1]])]
    residues = [interpolate(time, difference, conversion_start(index) + RESIDUE_AT) / TOP_LSB
                for index in range(conversions)]

    # OTA output common mode late in k11, after the last refresh edge
    common = [(a + b) / 2 for a, b in zip(table[OUTPUTS[0]], table[OUTPUTS[1]])]
    samples = [interpolate(time, common, conversion_start(index) + 11.5 * PERIOD)
               for index in range(conversions)]

    print(f"controller {controller}, options: {options.strip()}, largest step {max_step * 1e9:g} ns")
    print("codes: " + " ".join(str(code) for code in codes))
    print("residue_lsb: " + " ".join(f"{residue:+.4f}" for residue in residues))
    print("common_mode_mv: " + " ".join(f"{sample * 1e3:.2f}" for sample in samples))
    print(f"signed_error_lsb = {error:+.4f}")
    print(f"common_mode_final_mv = {samples[-1] * 1e3:.2f}")
    print(f"transient_timepoints = {timepoints}")
    print(f"analysis_s = {analysis:.1f}")
    print(f"processor_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


def compare(reference_path, trial_path):
    """Residue and common mode of a trial run against a reference run, from their logs."""
    reference = read_study(reference_path)
    trial = read_study(trial_path)
    result = compare_study(reference, trial, 0)
    first = result["first_differing_code"]
    print(f"first differing code: {'none' if first is None else f'conversion {first}'}")
    if result["residue_lsb"] is None:
        print("residue: no conversion ahead of it")
    else:
        print(f"worst residue difference = {result['residue_lsb']:.4f} LSB "
              f"(conversion {result['residue_conversion']})")
    print(f"worst common-mode difference = {result['common_mode_mv']:.2f} mV "
          f"(conversion {result['common_mode_conversion']})")
    print(f"first conversion common-mode difference = {result['first_common_mode_mv']:.2f} mV")
    for name, run in (("reference", reference), ("trial", trial)):
        print(f"{name}: signed_error_lsb {run['signed_error_lsb']:+.4f}, "
              f"timepoints {run['transient_timepoints']}, analysis {run['analysis_s']:.1f} s, "
              f"processor {run['processor_s']:.1f} s")
    return 0


def main():
    if len(sys.argv) == 4 and sys.argv[1] == "compare":
        return compare(sys.argv[2], sys.argv[3])
    if len(sys.argv) != 1:
        raise MeasureError("usage: timestep_study.py [compare REFERENCE_LOG TRIAL_LOG]")
    return simulate()


if __name__ == "__main__":
    run_bench("timestep_study", main)
