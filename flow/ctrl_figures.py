#!/usr/bin/env python3
"""Slack and violation figures of the routed controller, from the flow's reports."""

import argparse
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def read_slacks(path):
    """Worst setup and hold slack from the lines 'setup X' and 'hold X' of a timing log."""
    text = read_text(path)
    slacks = {}
    for kind in ("setup", "hold"):
        found = re.findall(rf"^{kind} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"{path}: expected one '{kind}' line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"{path}: {kind} slack '{found[0]}' is not a number")
        # OpenSTA reports 1e30 when no path was timed
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FigureError(f"{path}: {kind} slack is {found[0]}, so nothing was timed")
        slacks[kind] = value
    return slacks["setup"], slacks["hold"]


def count_electrical(path):
    """Slew, load and fanout violators listed by report_check_types -violators."""
    return len(re.findall(r"\(VIOLATED\)", read_text(path)))


def count_route_drc(path):
    """Markers in the detailed router's DRC report; an empty report means none."""
    return len(re.findall(r"^\s*violation type:", read_text(path), re.MULTILINE))


def count_antenna(path):
    """Net violations of the last antenna check in the routing log."""
    found = re.findall(r"Found (\d+) net violations", read_text(path))
    if not found:
        raise FigureError(f"{path}: no antenna check")
    return int(found[-1])


def figures(work):
    work = pathlib.Path(work)
    reports = work / "reports/sky130hd/kowsar_ctrl/base"
    logs = work / "logs/sky130hd/kowsar_ctrl/base"

    corners = {}
    for corner in CORNERS:
        setup, hold = read_slacks(work / f"sta_{corner}.log")
        corners[corner] = (setup, hold, count_electrical(work / f"electrical_{corner}.rpt"))
    drc = count_route_drc(reports / "5_route_drc.rpt")
    antenna = count_antenna(logs / "5_2_route.log")

    lines = [f"{corner}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns, "
             f"{electrical} slew, load or fanout violations"
             for corner, (setup, hold, electrical) in corners.items()]
    lines.append(f"routed: {drc} drc and {antenna} antenna violations")
    lines.append(f"setup_slack_ns = {min(c[0] for c in corners.values()):.3f}")
    lines.append(f"hold_slack_ns = {min(c[1] for c in corners.values()):.3f}")
    lines.append(f"violations = {drc + antenna + sum(c[2] for c in corners.values())}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args()
    try:
        print("\n".join(figures(args.work)))
    except FigureError as error:
        sys.exit(f"ctrl_figures: error: {error}")


if __name__ == "__main__":
    main()
