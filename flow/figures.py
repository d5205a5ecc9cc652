# ----------------------------------------------------------------------------
# figures.py
# Control register figures from the flow's reports
# ----------------------------------------------------------------------------
"""Control register figures from the flow's reports, STA and gate-level logs.

Usage: python3 flow/figures.py --work RUN --sta slow=LOG --sta fast=LOG
       --gl LOG --wall SECONDS
Prints one 'name = value' line a figure. Any missing file, missing line or
line that does not parse ends the run with a non-zero exit.
"""

import argparse
import json
import math
import os
import re
import sys

PLATFORM_DESIGN = os.path.join("ihp-sg13g2", "ctrl", "base")


class FigureError(Exception):
    """A figure cannot be read from the given files."""


# Readers

def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FigureError(f"{path} is not a text file") from None


def one_match(pattern, text, what):
    """The single match of pattern (a number group) in text."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{what}: {len(found)} matching lines, expected one")
    return found[0]


def last_match(pattern, text, what):
    """The last match of pattern in text: a log that repeats a count."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise FigureError(f"{what}: no matching line")
    return found[-1]


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"{what}: '{text}' is not finite")
    return value


# Layout

def drc_violations(report, route_log):
    """Routing DRC violations: entries of the router's final report, which
    must agree with the last count in the router's log."""
    entries = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    logged = int(last_match(r"Number of violations = (\d+)\.?\s*$", route_log,
                            "router log, violation count"))
    if entries != logged:
        raise FigureError(f"DRC report lists {entries} violations, router log says {logged}")
    return entries


def antenna_violations(route_log):
    """Nets that break the antenna rule, from the flow's last check."""
    return int(last_match(r"\[INFO ANT-0002\] Found (\d+) net violations", route_log,
                          "router log, antenna check"))


def unrouted_nets(final_log):
    return int(one_match(r"^unrouted nets = (\d+)\s*$", final_log, "final log, unrouted nets"))


def design_metrics(metrics):
    """Core area (um2) and standard cell count, fill cells not counted."""
    try:
        data = json.loads(metrics)
    except json.JSONDecodeError as error:
        raise FigureError(f"final metrics: {error.msg}") from None
    values = []
    for key in ("finish__design__core__area", "finish__design__instance__count__stdcell"):
        if key not in data:
            raise FigureError(f"final metrics: no {key}")
        values.append(number(str(data[key]), key))
    return values[0], int(values[1])


# Timing

def corner_slacks(sta_log, corner):
    setup = number(one_match(r"^setup_slack_ns = (\S+)\s*$", sta_log, f"{corner} STA, setup"),
                   f"{corner} setup slack")
    hold = number(one_match(r"^hold_slack_ns = (\S+)\s*$", sta_log, f"{corner} STA, hold"),
                  f"{corner} hold slack")
    return setup, hold


def worst_slacks(per_corner):
    """Worst setup and worst hold over the corners: {corner: (setup, hold)}."""
    if not per_corner:
        raise FigureError("no corner timed")
    setup = min(slacks[0] for slacks in per_corner.values())
    hold = min(slacks[1] for slacks in per_corner.values())
    return setup, hold


# Gate-level run

def gate_level(gl_log):
    failures = int(one_match(r"^failures = (\d+)\s*$", gl_log, "gate-level bench, failures"))
    unknowns = int(one_match(r"^reset_unknowns = (\d+)\s*$", gl_log,
                             "gate-level bench, reset_unknowns"))
    return failures, unknowns


# Command line

def figures(work, sta_logs, gl_log, wall):
    reports = os.path.join(work, "reports", PLATFORM_DESIGN)
    logs = os.path.join(work, "logs", PLATFORM_DESIGN)
    route_log = read_text(os.path.join(logs, "5_2_route.log"))

    drc = drc_violations(read_text(os.path.join(reports, "5_route_drc.rpt")), route_log)
    antenna = antenna_violations(route_log)
    unrouted = unrouted_nets(read_text(os.path.join(logs, "6_report.log")))
    core_area, cells = design_metrics(read_text(os.path.join(logs, "6_report.json")))

    per_corner = {corner: corner_slacks(read_text(path), corner) for corner, path in sta_logs}
    setup, hold = worst_slacks(per_corner)
    failures, unknowns = gate_level(read_text(gl_log))

    lines = [
        ("drc_violations", drc),
        ("antenna_violations", antenna),
        ("unrouted_nets", unrouted),
        ("violations", drc + antenna + unrouted),
    ]
    for corner, (corner_setup, corner_hold) in per_corner.items():
        lines.append((f"setup_slack_{corner}_ns", f"{corner_setup:.4f}"))
        lines.append((f"hold_slack_{corner}_ns", f"{corner_hold:.4f}"))
    lines += [
        ("setup_slack_ns", f"{setup:.4f}"),
        ("hold_slack_ns", f"{hold:.4f}"),
        ("core_area_um2", f"{core_area:.1f}"),
        ("cell_count", cells),
        ("gl_failures", failures),
        ("gl_reset_unknowns", unknowns),
        ("flow_wall_s", f"{wall:.0f}"),
    ]
    return lines


def corner_log(text):
    corner, sep, path = text.partition("=")
    if not sep or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=LOG")
    return corner, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--work", required=True, help="the flow's WORK_HOME")
    parser.add_argument("--sta", type=corner_log, action="append", required=True,
                        help="CORNER=LOG of flow/sta.tcl, once a corner")
    parser.add_argument("--gl", required=True, help="log of the gate-level bench")
    parser.add_argument("--wall", type=float, required=True, help="the flow's wall time, s")
    args = parser.parse_args(argv)

    corners = [corner for corner, _ in args.sta]
    if len(set(corners)) != len(corners):
        parser.error("a corner is given twice")
    try:
        lines = figures(args.work, args.sta, args.gl, args.wall)
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
