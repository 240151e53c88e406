#!/usr/bin/env python3
"""Datasheet plots from the run folders that make plots leaves in build/plots."""

import argparse
import math
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from kowsar_converter import CONVERSION, PERIOD, conversion_start  # noqa: E402
from kowsar_measure import (MeasureError, code_histogram, interpolate, read_printed,  # noqa: E402
                            read_table, rising_edges, sndr_db)

# the runs behind each plot, as make plots starts them
MODEL_RUN = "signoff sim signoff/kowsar.toml model --corner ff_hot"
OTA_RUN = "signoff sim signoff/kowsar.toml ota_ac --corner ff_hot"
TRACE_RUN = "signoff sim benches/design.toml conversion_trace --corner tt --at level=0.1"

# model records, as benches/model.py writes them
SAMPLE_RATE = 2e6
WARMUP = 16
RECORD = 8192
CYCLES = 127
BAND_BINS = 512
RAMP_CONVERSIONS = 4680

TRACE_PROBES = (["v(xadc.topp)", "v(xadc.topn)", "v(xadc.cmp_clk)", "v(xadc.dec)"]
                + [f"v(xadc.dac{bit})" for bit in range(8)])
DPI = 100


def source_line(command):
    """The run's command and the commit it was made on."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    # Leave the plots out of the check, since this script is about to rewrite them.
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                              ".", ":(exclude)doc/*.png"],
                             cwd=ROOT, capture_output=True, text=True, check=True).stdout
    state = " with uncommitted changes" if changes.strip() else ""
    return f"{command}, commit {commit}{state}"


def read_codes(path, count):
    text = path.read_text().split()
    if len(text) != count:
        raise MeasureError(f"{path}: {len(text)} codes, expected {count}")
    try:
        codes = [int(field) for field in text]
    except ValueError:
        raise MeasureError(f"{path}: a code is not an integer") from None
    if not all(0 <= code <= 255 for code in codes):
        raise MeasureError(f"{path}: a code lies outside 0 to 255")
    return codes


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def plot_spectrum(run, output):
    printed = read_printed(run / "command.log", ["sndr_db", "sndr_plain_db"])
    records = {"noise shaping on": ("tone.codes", "sndr_db"),
               "FIR held in clear": ("tone_plain.codes", "sndr_plain_db")}

    figure, axes = plt.subplots(figsize=(7, 4.2))
    frequency = numpy.arange(RECORD // 2 + 1) * SAMPLE_RATE / RECORD
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(RECORD) / RECORD)
    # A full-scale sine is 128 LSB peak, and the Hann window halves a
    # coherent tone's bin, so that bin reads 0 dBFS.
    full_scale = 128 * RECORD / 4
    for label, (name, figure_name) in records.items():
        codes = read_codes(run / "model" / name, WARMUP + RECORD)[WARMUP:]
        sndr = sndr_db(codes, CYCLES, BAND_BINS)
        if abs(sndr - printed[figure_name]) > 0.01:
            raise MeasureError(f"{name}: SNDR {sndr:.2f} dB here, "
                               f"{printed[figure_name]:.2f} dB in the bench's log")
        samples = numpy.asarray(codes, dtype=float)
        spectrum = numpy.abs(numpy.fft.rfft((samples - samples.mean()) * window))
        level = 20 * numpy.log10(numpy.maximum(spectrum, 1e-12) / full_scale)
        axes.semilogx(frequency[1:], level[1:], linewidth=0.7,
                      label=f"{label}, SNDR {sndr:.1f} dB")
        print(f"{name}: SNDR {sndr:.2f} dB")

    band_edge = BAND_BINS * SAMPLE_RATE / RECORD
    axes.axvline(band_edge, color="0.3", linestyle="--", linewidth=0.8)
    axes.text(band_edge * 1.05, -15, "125 kHz", fontsize=8)
    axes.set_xlim(frequency[1], SAMPLE_RATE / 2)
    axes.set_ylim(-140, 5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Hann window, 8192 points)")
    axes.grid(True, which="both", color="0.92")
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title("Output spectrum of a -1 dBFS tone at 31.0 kHz, "
                   f"real-number model at {run.name}\n{source_line(MODEL_RUN)}", fontsize=8)
    save(figure, output)


def plot_histogram(run, output):
    codes = read_codes(run / "model" / "ramp.codes", RAMP_CONVERSIONS)
    hits = code_histogram(codes)
    inner = hits[1:255]
    mean = sum(inner) / len(inner)
    dnl = [count / mean - 1 for count in inner]
    missing = [code for code, count in enumerate(hits) if count == 0]
    worst = max(dnl, key=abs)
    print(f"ramp: {mean:.2f} hits a code, worst DNL {worst:+.3f} LSB, "
          f"{len(missing)} missing codes")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.bar(range(256), hits, width=1.0, color="tab:blue")
    upper.axhline(mean, color="0.3", linestyle="--", linewidth=0.8,
                  label=f"mean of codes 1 to 254, {mean:.2f}")
    upper.set_ylabel("hits")
    upper.legend(fontsize=8, loc="lower center")
    lower.bar(range(1, 255), dnl, width=1.0, color="tab:orange")
    lower.axhline(0, color="0.3", linewidth=0.6)
    lower.set_xlim(-1, 256)
    lower.set_xlabel("code")
    lower.set_ylabel("DNL (LSB)")
    lower.text(0.01, 0.92, f"worst {worst:+.2f} LSB, {len(missing)} missing codes",
               transform=lower.transAxes, fontsize=8, va="top")
    upper.set_title(f"Code histogram of a noise-free ramp with the FIR in clear, "
                    f"real-number model at {run.name}\n{source_line(MODEL_RUN)}", fontsize=8)
    save(figure, output)


def read_loop(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if len(values) != 4 or values[0] != values[2] or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected frequency, dB, frequency, degrees")
        rows.append(values)
    if len(rows) < 20:
        raise MeasureError(f"{path}: {len(rows)} points")
    return ([row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows])


def plot_ota_loop(run, output):
    frequency, gain, phase = read_loop(run / "ota_loop.txt")
    printed = read_printed(run / "run.log", ["f_unity", "pm_deg"])

    # last downward crossing of 0 dB, as the deck measures it
    crossing = None
    for index in range(1, len(gain)):
        if gain[index - 1] > 0 >= gain[index]:
            crossing = index
    if crossing is None:
        raise MeasureError(f"{run}: the loop gain never falls through 0 dB")
    low, high = crossing - 1, crossing
    share = gain[low] / (gain[low] - gain[high])
    unity = 10 ** (math.log10(frequency[low])
                   + share * (math.log10(frequency[high]) - math.log10(frequency[low])))
    phase_unity = interpolate(numpy.log10(frequency).tolist(), phase, math.log10(unity))
    margin = 180 + phase_unity
    if abs(unity / printed["f_unity"] - 1) > 0.02 or abs(margin - printed["pm_deg"]) > 0.5:
        raise MeasureError(f"{run}: unity {unity:.4g} Hz and {margin:.2f} deg here, "
                           f"{printed['f_unity']:.4g} Hz and {printed['pm_deg']:.2f} deg "
                           "in the deck's log")
    print(f"ota loop: dc {gain[0]:.1f} dB, unity {unity / 1e6:.1f} MHz, "
          f"phase margin {printed['pm_deg']:.1f} deg")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.semilogx(frequency, gain, color="tab:blue")
    upper.axhline(0, color="0.3", linewidth=0.6)
    upper.axvline(unity, color="0.3", linestyle="--", linewidth=0.8)
    upper.text(unity * 1.15, 20, f"{unity / 1e6:.1f} MHz", fontsize=8)
    upper.set_ylabel("loop gain (dB)")
    upper.grid(True, which="both", color="0.92")

    lower.semilogx(frequency, phase, color="tab:orange")
    lower.axhline(-180, color="0.3", linewidth=0.6)
    lower.axvline(unity, color="0.3", linestyle="--", linewidth=0.8)
    lower.annotate("", xy=(unity, phase_unity), xytext=(unity, -180),
                   arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    lower.text(unity * 1.15, (phase_unity - 180) / 2,
               f"phase margin {printed['pm_deg']:.1f} deg", fontsize=8)
    lower.set_ylim(-270, 20)
    lower.set_xlabel("frequency (Hz)")
    lower.set_ylabel("loop phase (deg)")
    lower.grid(True, which="both", color="0.92")
    corner = run.name.replace("_temp_", ", ") + " C"
    upper.set_title("OTA differential loop gain in transfer, CDAC as load, extracted OTA "
                    f"at {corner}\n{source_line(OTA_RUN)}", fontsize=8)
    save(figure, output)


def header_parameter(run, name):
    for line in (run / "header.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] == ".param" and fields[1].startswith(name + "="):
            return float(fields[1].split("=")[1])
    raise MeasureError(f"{run}: no {name} in header.spice")


def plot_conversion(run, output, shown):
    log = (run / "command.log").read_text(errors="replace")
    if "codes:" not in log:
        raise MeasureError(f"{run}: no codes in the bench's log")
    codes = [int(code) for code in log.split("codes:")[1].splitlines()[0].split()]
    if not 0 <= shown < len(codes):
        raise MeasureError(f"{run}: {len(codes)} codes, none for conversion {shown}")
    vdd = header_parameter(run, "vdd")
    level = header_parameter(run, "level")

    table = read_table(run / "codes.txt", TRACE_PROBES)
    time = table[next(iter(table))]
    bits = [table[f"v(xadc.dac{bit})"] for bit in range(8)]
    words = [sum((bit[index] > vdd / 2) << weight for weight, bit in enumerate(bits))
             for index in range(len(time))]

    # The DAC word held in k11 must be the code on the pins, or the trace and
    # the code belong to different conversions.
    for index, code in enumerate(codes):
        at = conversion_start(index) + 11.25 * PERIOD
        word = sum((interpolate(time, bit, at) > vdd / 2) << weight
                   for weight, bit in enumerate(bits))
        if word != code:
            raise MeasureError(f"conversion {index}: DAC word {word} in k11, code {code} on the pins")

    start = conversion_start(shown)
    stop = start + CONVERSION
    window = [index for index, now in enumerate(time) if start <= now <= stop]
    clock = [table["v(xadc.cmp_clk)"][index] for index in window]
    edges = rising_edges([time[index] for index in window], clock, vdd / 2)
    if len(edges) != 8:
        raise MeasureError(f"conversion {shown}: {len(edges)} comparator clocks, expected 8")
    trials = [interpolate(time, words, edge - PERIOD / 4) for edge in edges]
    print(f"conversion {shown}: code {codes[shown]}, trial words "
          + " ".join(f"{int(word)}" for word in trials))

    nanoseconds = [(time[index] - start) * 1e9 for index in window]
    edge_times = [(edge - start) * 1e9 for edge in edges]
    figure, (upper, middle, lower) = plt.subplots(
        3, 1, figsize=(7, 6), sharex=True, gridspec_kw={"height_ratios": [3, 1.2, 2]})

    difference = [(table["v(xadc.topp)"][index] - table["v(xadc.topn)"][index]) * 1e3
                  for index in window]
    upper.plot(nanoseconds, difference, color="tab:blue", linewidth=0.9)
    at_edges = [interpolate(time, table["v(xadc.topp)"], edge)
                - interpolate(time, table["v(xadc.topn)"], edge) for edge in edges]
    upper.plot(edge_times, [volts * 1e3 for volts in at_edges], "o", color="tab:red",
               markersize=3, label="at each comparator clock")
    upper.axhline(0, color="0.3", linewidth=0.6)
    upper.set_yscale("symlog", linthresh=10)
    upper.set_ylabel("topp - topn (mV)")
    upper.legend(fontsize=7, loc="upper right")

    middle.plot(nanoseconds, clock, color="0.6", linewidth=0.7, label="cmp_clk")
    middle.plot(nanoseconds, [table["v(xadc.dec)"][index] for index in window],
                color="tab:purple", linewidth=0.9, label="dec")
    middle.set_ylabel("(V)")
    middle.set_ylim(-0.2, vdd + 0.3)
    middle.legend(fontsize=7, loc="upper right", ncol=2)

    lower.plot(nanoseconds, [words[index] for index in window], color="tab:green")
    for edge, word in zip(edge_times, trials):
        lower.text(edge - 9, word + 8, f"{int(word):08b}", fontsize=6, rotation=90,
                   va="bottom")
    lower.set_ylim(min(trials) - 40, max(trials) + 110)
    lower.set_ylabel("DAC word")
    lower.set_xlim(0, CONVERSION * 1e9)
    lower.set_xlabel(f"time in conversion {shown} (ns), comparator clocks at the grey lines")
    for axes in (upper, middle, lower):
        for edge in edge_times:
            axes.axvline(edge, color="0.85", linewidth=0.7, zorder=0)

    upper.set_title(f"One conversion on transistors, code {codes[shown]}, converter at tt, "
                    f"level {level:+.2f}\n{source_line(TRACE_RUN)}", fontsize=8)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=pathlib.Path, required=True,
                        help="run folder of the model bench")
    parser.add_argument("--ota", type=pathlib.Path, required=True,
                        help="run folder of ota_ac at one temperature")
    parser.add_argument("--trace", type=pathlib.Path, required=True,
                        help="run folder of conversion_trace")
    parser.add_argument("--conversion", type=int, default=6,
                        help="conversion of the trace to plot, from 0 after reset")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    args = parser.parse_args()

    try:
        plot_spectrum(args.model, args.out / "spectrum.png")
        plot_histogram(args.model, args.out / "histogram.png")
        plot_ota_loop(args.ota, args.out / "ota_loop.png")
        plot_conversion(args.trace, args.out / "conversion.png", args.conversion)
    except (MeasureError, KeyError, OSError, ValueError) as problem:
        print(f"plot_datasheet: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
