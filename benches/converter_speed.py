#!/usr/bin/env python3
"""mean_code at tt and mid-scale with each controller, side by side, timed."""

import pathlib
import re
import subprocess
import sys

OUT = pathlib.Path("build/converter_speed")
BENCHES = {"rtl": "mean_code", "gates": "mean_code_gates"}
# mid-scale, the one level where mean_code adds the controller's own power
LOG = "spec/{bench}/tt_level_0.0/command.log"


class SpeedError(Exception):
    pass


def read_run(path):
    """Codes, power and processor time that one mean_code run printed."""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise SpeedError(f"{path}: {error}") from None
    codes = re.search(r"^codes: ([\d ]+)$", text, re.M)
    power = re.search(r"^power_mw = ([\d.]+)$", text, re.M)
    cpu = re.search(r"^controller \w+, processor time ([\d.]+) s$", text, re.M)
    if not (codes and power and cpu):
        raise SpeedError(f"{path}: codes, power or processor time missing")
    logic = re.search(r"^logic_power_mw = ([\d.]+)$", text, re.M)
    return {"codes": [int(code) for code in codes.group(1).split()],
            "power": float(power.group(1)), "cpu": float(cpu.group(1)),
            "logic": float(logic.group(1)) if logic else None}


def report(runs):
    lines = []
    for name, run in runs.items():
        share = f", logic {run['logic']:.4f} mW added" if run["logic"] is not None else ""
        lines.append(f"{name:5s}  processor time {run['cpu']:7.1f} s  "
                     f"power {run['power']:.4f} mW{share}")
        lines.append(f"       codes {' '.join(str(code) for code in run['codes'][2:])}")
    lines.append(f"ratio {runs['gates']['cpu'] / runs['rtl']['cpu']:.2f}")
    same = runs["rtl"]["codes"][2:] == runs["gates"]["codes"][2:]
    lines.append("the 16 measured codes are " + ("equal" if same else "different"))
    return "\n".join(lines)


def main():
    # each run's own log is read, not signoff sim's exit status
    subprocess.run(["signoff", "sim", "benches/design.toml", *BENCHES.values(),
                    "--corner", "tt", "--at", "level=0.0", "-j", "2", "--out", str(OUT)],
                   stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    try:
        runs = {name: read_run(OUT / LOG.format(bench=bench)) for name, bench in BENCHES.items()}
    except SpeedError as error:
        sys.exit(f"converter-speed: {error}")
    print(report(runs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
