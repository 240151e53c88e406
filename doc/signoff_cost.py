#!/usr/bin/env python3
"""Wall time of every run in the run folders of a sign-off, by bench."""

import argparse
import collections
import pathlib
import sys


def run_folders(root):
    """Folders that hold one run: a deck's run.log.cmd or a command's command.log."""
    found = set()
    for marker in ("run.log.cmd", "command.log"):
        for path in root.rglob(marker):
            found.add(path.parent)
    return sorted(found)


def run_seconds(folder):
    """From the first file written in the folder to the last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files, no run time")
    return max(times) - min(times)


def bench_of(folder, root):
    """(configuration, check, bench) of a run folder below root/NAME/CHECK/BENCH/..."""
    parts = folder.relative_to(root).parts
    if len(parts) < 3:
        raise ValueError(f"{folder}: not below CONFIG/CHECK/BENCH")
    return parts[0], parts[1], parts[2]


def cost_table(root):
    """Rows of (configuration, check, bench, runs, seconds), most seconds first."""
    totals = collections.defaultdict(lambda: [0, 0.0])
    for folder in run_folders(root):
        key = bench_of(folder, root)
        totals[key][0] += 1
        totals[key][1] += run_seconds(folder)
    if not totals:
        raise ValueError(f"{root}: no run folders")
    rows = [(*key, runs, seconds) for key, (runs, seconds) in totals.items()]
    return sorted(rows, key=lambda row: -row[4])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff")
    args = parser.parse_args()
    try:
        rows = cost_table(pathlib.Path(args.root))
    except (OSError, ValueError) as error:
        print(f"signoff_cost: {error}", file=sys.stderr)
        return 1

    total = sum(row[4] for row in rows)
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - Configuration\n     - Check\n     - Bench\n     - Runs\n     - Run time (s)\n     - Share")
    for config, check, bench, runs, seconds in rows:
        print(f"   * - {config}\n     - {check}\n     - {bench}\n     - {runs}\n"
              f"     - {seconds:.0f}\n     - {100 * seconds / total:.1f} %")
    print(f"\nSum of run times: {total:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
