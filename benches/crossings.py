#!/usr/bin/env python3
"""Crossing runs of the block benches, judged against the rows that read their figures."""

import csv
import math
import pathlib
import sys
import tomllib


class CrossingError(Exception):
    pass


def load_documents(path, root):
    """The configuration and every file it includes, the configuration first."""
    documents = []
    pending = [pathlib.Path(path)]
    while pending:
        current = pending.pop(0)
        try:
            with open(current, "rb") as handle:
                document = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{current}: {error}") from None
        documents.append(document)
        included = document.get("include", [])
        if isinstance(included, str):
            included = [included]
        pending.extend(pathlib.Path(root) / name for name in included)
    return documents


def crossings(path):
    """Corners that the configuration adds itself, in its own order."""
    with open(path, "rb") as handle:
        document = tomllib.load(handle)
    corners = document.get("corner", [])
    if not corners:
        raise CrossingError(f"{path}: no corners of its own")
    return corners


def limits(documents, benches):
    """Figure to (rows, least, greatest) for every binding row that reads one of the benches."""
    found = {}
    for document in documents:
        for row in document.get("spec", []):
            bench = row["figure"].split(".")[0]
            if bench not in benches or row.get("stretch"):
                continue
            if "min" not in row and "max" not in row:
                continue
            rows, low, high = found.get(row["figure"], ([], None, None))
            if "min" in row:
                low = row["min"] if low is None else max(low, row["min"])
            if "max" in row:
                high = row["max"] if high is None else min(high, row["max"])
            found[row["figure"]] = (rows + [row["name"]], low, high)
    return found


def read_values(path):
    """Row name to its values from a values.csv that signoff sim leaves."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise CrossingError(f"{path}: {error.strerror}") from None
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise CrossingError(f"{path}: not a values table")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise CrossingError(f"{path}:{number}: {len(fields)} fields")
        try:
            value = float(fields[2])
        except ValueError:
            raise CrossingError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path}:{number}: {fields[0]} is {value}")
        values.setdefault(fields[0], []).append(value)
    return values


def margin(value, low, high):
    """Distance inside the limits, negative outside."""
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f">= {low:g}" if low is not None else f"<= {high:g}"


def judge(folder, bench, figures):
    """One line per figure of a bench run: figure, value, limit and status.

    A run is read from FOLDER/BENCH/spec/values.csv and FOLDER/BENCH.status, the
    exit status of its signoff sim. A figure with no value, or a run that exited
    non-zero while every figure met, is a failure."""
    folder = pathlib.Path(folder)
    try:
        status = int((folder / f"{bench}.status").read_text().strip())
    except (OSError, ValueError):
        status = None
    try:
        values = read_values(folder / bench / "spec" / "values.csv")
        problem = None
    except CrossingError as error:
        values, problem = {}, str(error)

    lines = []
    for figure, (rows, low, high) in sorted(figures.items()):
        readings = [value for row in rows for value in values.get(row, [])]
        if not readings:
            lines.append((figure, "none", limit_text(low, high), "failed"))
            continue
        worst = min(readings, key=lambda value: margin(value, low, high))
        met = margin(worst, low, high) >= 0
        lines.append((figure, f"{worst:.4g}", limit_text(low, high), "met" if met else "missed"))

    if status != 0 and all(line[3] == "met" for line in lines):
        lines = [(figure, value, limit, "failed") for figure, value, limit, _ in lines]
    return lines, problem


def table(config, root, folder, benches):
    documents = load_documents(config, root)
    figures = limits(documents, benches)
    header = ("crossing", "bench", "figure", "value", "limit", "status")
    rows, problems = [], []
    for corner in crossings(config):
        for bench in benches:
            own = {figure: limit for figure, limit in figures.items() if figure.split(".")[0] == bench}
            if not own:
                raise CrossingError(f"no row reads a figure of {bench}")
            lines, problem = judge(pathlib.Path(folder) / corner["name"], bench, own)
            if problem:
                problems.append(f"{corner['name']} {bench}: {problem}")
            rows.extend((corner["name"], bench, figure.split(".")[1], value, limit, status)
                        for figure, value, limit, status in lines)
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    text = ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in [header] + rows]
    failed = sum(row[5] != "met" for row in rows)
    text.append("")
    text.append(f"{len(rows) - failed} of {len(rows)} figures met")
    text.extend(problems)
    return "\n".join(text), failed


def jobs(config, benches):
    """One line per run: corner, its temperature and the bench."""
    lines = []
    for corner in crossings(config):
        if "temp" not in corner:
            raise CrossingError(f"{config}: corner {corner['name']} has no temperature")
        lines.extend(f"{corner['name']} {corner['temp']:g} {bench}" for bench in benches)
    return "\n".join(lines)


def main(argv):
    root = pathlib.Path.cwd()
    if len(argv) >= 3 and argv[0] == "jobs":
        print(jobs(argv[1], argv[2:]))
        return 0
    if len(argv) >= 4 and argv[0] == "table":
        text, failed = table(argv[1], root, argv[2], argv[3:])
        print(text)
        return 1 if failed else 0
    print("usage: crossings.py jobs CONFIG BENCH... | table CONFIG FOLDER BENCH...", file=sys.stderr)
    return 2


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
