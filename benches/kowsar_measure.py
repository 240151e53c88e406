"""Measurements shared by the whole-converter benches."""

import math
import os
import pathlib
import re
import sys


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty table")
    header = lines[0]
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        for name, value in zip(header, values):
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {value}")
            columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return columns


def interpolate(time, values, at):
    """Linear interpolation of a sampled waveform at one instant."""
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"{at:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (at - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def rising_edges(time, values, threshold):
    """Instants where a waveform crosses the threshold upwards."""
    edges = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def sample_codes(time, done, bits, vdd, delay):
    """Read the code at each rising edge of done plus delay.

    bits lists the waveforms of code[0] first. A bit that sits between 30% and
    70% of vdd at the sampling instant is unresolved and fails the run.
    """
    codes = []
    for edge in rising_edges(time, done, vdd / 2):
        at = edge + delay
        if at > time[-1]:
            break
        code = 0
        for weight, bit in enumerate(bits):
            level = interpolate(time, bit, at) / vdd
            if 0.3 < level < 0.7:
                raise MeasureError(f"code bit {weight} at {level:.2f} vdd, {at:g} s")
            if level >= 0.7:
                code |= 1 << weight
        codes.append(code)
    return codes


def ideal_code(level):
    return 128 + 256 * level


def mean_code_error(codes, level, first=3, last=18):
    """Mean of codes first..last (counted from 1) against the ideal code."""
    if len(codes) < last:
        raise MeasureError(f"{len(codes)} codes, {last} needed")
    chosen = codes[first - 1:last]
    mean = sum(chosen) / len(chosen)
    return mean, mean - ideal_code(level)


def code_distance(codes, level):
    """Largest distance of any code from the ideal code of level, in LSB."""
    if not codes:
        raise MeasureError("no code to judge")
    return max(abs(code - ideal_code(level)) for code in codes)


def code_failures(codes, level, tolerance, count):
    """Count the codes that lie more than tolerance from the ideal code of level."""
    if len(codes) < count:
        raise MeasureError(f"{len(codes)} codes, {count} needed")
    return sum(abs(code - ideal_code(level)) > tolerance for code in codes[:count])


def average_power(time, energy, start, stop):
    """Mean power between two instants from a cumulative energy waveform."""
    if stop <= start:
        raise MeasureError("empty power window")
    delivered = interpolate(time, energy, stop) - interpolate(time, energy, start)
    return delivered / (stop - start)


def recovery_failures(codes, levels, tolerance):
    """Count the conversions that miss their expected code after an overrange.

    An input at or beyond full scale must give code 255 or 0, and every
    conversion back at level 0 after one must land within tolerance of 128.
    """
    if len(codes) < len(levels):
        raise MeasureError(f"{len(codes)} codes, {len(levels)} needed")
    failures = 0
    overranged = False
    for code, level in zip(codes, levels):
        if level >= 0.5:
            failures += code != 255
            overranged = True
        elif level <= -0.5:
            failures += code != 0
            overranged = True
        elif overranged and abs(code - ideal_code(level)) > tolerance:
            failures += 1
    if not overranged:
        raise MeasureError("no conversion was driven to an end code")
    return failures


def landing_conversion(codes, level, tolerance, count):
    """Number, from 1, of the first of count codes within tolerance of ideal.

    count + 1 means that none of them landed.
    """
    if len(codes) < count:
        raise MeasureError(f"{len(codes)} codes, {count} needed")
    for number, code in enumerate(codes[:count], start=1):
        if abs(code - ideal_code(level)) <= tolerance:
            return number
    return count + 1


def read_printed(path, names):
    """Values that an ngspice run printed as 'name = number', last one wins."""
    found = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            fields = line.split("=")
            if len(fields) != 2 or fields[0].strip() not in names:
                continue
            name = fields[0].strip()
            try:
                found[name] = float(fields[1].split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"{path}: {name} is not a number") from None
            if not math.isfinite(found[name]):
                raise MeasureError(f"{path}: {name} is {found[name]}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no value for {', '.join(missing)}")
    return found


def zero_error_pct(values, ideal):
    """Measured zero and the magnitude of its error against ideal, in percent.

    The zero is the slope between the zero-residue and the pulse readings, so an
    output offset and any residue left before the pulse drop out.
    """
    step = values["res_pulse"] - values["res_zero"]
    if abs(step) < 1e-3:
        raise MeasureError(f"residue step of {step * 1e3:.3f} mV is too small to read a zero")
    measured = (values["top_pulse"] - values["top_zero"]) / step
    return measured, abs(measured / ideal - 1) * 100


def hold_cycles(rtl):
    """The controller's start-up hold, HOLD_CYCLES in its RTL."""
    found = re.findall(r"^\s*parameter\s+int\s+HOLD_CYCLES\s*=\s*(\d+)\s*$",
                       pathlib.Path(rtl).read_text(), re.M)
    if len(found) != 1:
        raise MeasureError(f"{rtl}: {len(found)} HOLD_CYCLES parameters, expected one")
    return int(found[0])


def bench_folder():
    """The run folder that signoff gives a command bench."""
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()


def run_bench(name, main):
    """Run a bench's main and exit non-zero on a missing or garbled input."""
    try:
        sys.exit(main())
    except (MeasureError, KeyError, OSError) as problem:
        print(f"{name}: {problem}", file=sys.stderr)
        sys.exit(1)


def sndr_db(codes, cycles, band_bins):
    """SNDR of a coherent tone of cycles periods over the record, Hann window.

    The tone keeps bins cycles-1 to cycles+1 and DC bins 0 and 1. Noise and
    distortion are every other bin up to band_bins.
    """
    import numpy

    count = len(codes)
    if count < 4 * band_bins or not 3 < cycles < band_bins - 2:
        raise MeasureError(f"{count} codes cannot hold a tone at bin {cycles} in {band_bins} bins")
    samples = numpy.asarray(codes, dtype=float)
    # periodic Hann, which puts a coherent tone in exactly three bins
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(count) / count)
    samples = (samples - samples.mean()) * window
    power = numpy.abs(numpy.fft.rfft(samples)) ** 2
    signal = power[cycles - 1:cycles + 2].sum()
    noise = power[2:band_bins + 1].sum() - signal
    if noise <= 0:
        raise MeasureError("no noise in the band")
    return 10 * math.log10(signal / noise)


def code_histogram(codes):
    """Hits of each of the 256 codes."""
    hits = [0] * 256
    for code in codes:
        if not 0 <= code <= 255:
            raise MeasureError(f"{code} is not an 8-bit code")
        hits[code] += 1
    return hits


def missing_codes(codes, minimum_average=16):
    """Codes that a ramp never hit, out of all 256."""
    if len(codes) < minimum_average * 256:
        raise MeasureError(f"{len(codes)} codes give fewer than {minimum_average} hits a code")
    hits = code_histogram(codes)
    return [code for code, count in enumerate(hits) if count == 0]


def read_usage(path):
    """Transient timepoints and total analysis time from an ngspice log with rusage all."""
    found = {}
    patterns = {"Transient timepoints": int, "Total analysis time (seconds)": float}
    with open(path, errors="replace") as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() in patterns:
                try:
                    found[name.strip()] = patterns[name.strip()](value.strip())
                except ValueError:
                    raise MeasureError(f"{path}: {name.strip()} is not a number") from None
    missing = [name for name in patterns if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found["Transient timepoints"], found["Total analysis time (seconds)"]


STUDY_LISTS = {"codes": int, "residue_lsb": float, "common_mode_mv": float}
STUDY_FIGURES = ["signed_error_lsb", "transient_timepoints", "analysis_s", "processor_s"]


def read_study(path):
    """Lists and figures that one timestep_study run printed."""
    run = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            name, colon, values = line.partition(":")
            if colon and name in STUDY_LISTS:
                try:
                    run[name] = [STUDY_LISTS[name](value) for value in values.split()]
                except ValueError:
                    raise MeasureError(f"{path}: {name} holds a value that is not a number") from None
    missing = [name for name in STUDY_LISTS if not run.get(name)]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if not len(run["codes"]) == len(run["residue_lsb"]) == len(run["common_mode_mv"]):
        raise MeasureError(f"{path}: codes, residues and common modes differ in number")
    run.update(read_printed(path, STUDY_FIGURES))
    run["transient_timepoints"] = int(run["transient_timepoints"])
    return run


def compare_study(reference, trial, settled_from):
    """Largest residue and common-mode differences of a trial against a reference run.

    Residues are compared up to the first conversion whose code differs,
    common modes over every conversion from settled_from on.
    """
    count = len(reference["codes"])
    if len(trial["codes"]) != count or not 0 <= settled_from < count:
        raise MeasureError(f"runs of {count} and {len(trial['codes'])} conversions, "
                           f"settled from {settled_from}")
    first = next((index for index in range(count)
                  if reference["codes"][index] != trial["codes"][index]), None)

    def worst(name, indices):
        gaps = [(abs(trial[name][index] - reference[name][index]), index) for index in indices]
        return max(gaps) if gaps else (None, None)

    residue, residue_at = worst("residue_lsb", range(count if first is None else first))
    common, common_at = worst("common_mode_mv", range(settled_from, count))
    return {"first_differing_code": first,
            "residue_lsb": residue, "residue_conversion": residue_at,
            "common_mode_mv": common, "common_mode_conversion": common_at,
            "first_common_mode_mv": abs(trial["common_mode_mv"][0] - reference["common_mode_mv"][0])}
