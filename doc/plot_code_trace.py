#!/usr/bin/env python3
"""Plot of the first code where the co-simulated and gate-level converters differ.

Reads the runs of code_trace_rtl and code_trace_gates (benches/design.toml) from
build/code_trace and writes doc/code_trace.png.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
from kowsar_converter import CONVERSION, conversion_start  # noqa: E402
from kowsar_measure import read_table  # noqa: E402

RUNS = pathlib.Path("build/code_trace/spec")
LABELS = {"rtl": "RTL in d_cosim", "gates": "synthesized netlist"}
PROBES = ["v(xadc.topp)", "v(xadc.topn)"]


def load(controller):
    folder = RUNS / f"code_trace_{controller}" / "tt_level_0.45"
    log = (folder / "command.log").read_text()
    codes = [int(code) for code in log.split("codes:")[1].splitlines()[0].split()]
    decisions = [line.split() for line in (folder / "decisions.txt").read_text().splitlines()]
    table = read_table(folder / "codes.txt", PROBES)
    return codes, decisions, table


def main():
    runs = {controller: load(controller) for controller in LABELS}
    codes = {controller: run[0] for controller, run in runs.items()}
    first = next(index for index, (a, b) in enumerate(zip(codes["rtl"], codes["gates"])) if a != b)

    figure, (lsb, wave) = plt.subplots(2, 1, figsize=(7, 6))
    for controller, (run_codes, decisions, table) in runs.items():
        last = [(int(row[0]), float(row[3]) * 1e3) for row in decisions if row[1] == "7"]
        lsb.plot([index for index, _ in last], [volts for _, volts in last], "o-",
                 label=LABELS[controller])

        time = table[next(iter(table))]
        start, stop = conversion_start(first), conversion_start(first) + CONVERSION
        window = [index for index, now in enumerate(time) if start <= now <= stop]
        wave.plot([(time[index] - start) * 1e9 for index in window],
                  [(table[PROBES[0]][index] - table[PROBES[1]][index]) * 1e3 for index in window],
                  label=f"{LABELS[controller]}, code {run_codes[first]}")
        for row in decisions:
            if int(row[0]) == first:
                wave.axvline((float(row[2]) - start) * 1e9, color="0.85", linewidth=0.8)

    lsb.axhline(0, color="0.5", linewidth=0.8)
    lsb.axvline(first, color="0.7", linestyle="--")
    lsb.set_xlabel("conversion")
    lsb.set_ylabel("comparator input at\nthe last trial (mV)")
    lsb.legend(fontsize=8)
    wave.set_ylim(-60, 60)
    wave.axhline(0, color="0.5", linewidth=0.8)
    wave.set_xlabel(f"time in conversion {first} (ns), decisions in grey")
    wave.set_ylabel("topp - topn (mV)")
    wave.legend(fontsize=8)
    figure.suptitle("Converter at tt, level +0.45, each controller", fontsize=10)
    figure.tight_layout()
    figure.savefig("doc/code_trace.png", dpi=90)
    print(f"first differing code in conversion {first}: "
          f"{codes['rtl'][first]} against {codes['gates'][first]}")


if __name__ == "__main__":
    main()
