"""Figures of the routed control logic."""
import argparse
import math
import re
import sys
from pathlib import Path

TIME_UNITS_NS = {"1fs": 1e-6, "1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}

MARKER = re.compile(r"^violation type:", re.M)
ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTER_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
ANTENNA_COUNT = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)

STA_FIELDS = {
    "corner": re.compile(r"^corner (\S+)\s*$", re.M),
    "registers": re.compile(r"^registers (\d+)\s*$", re.M),
    "registers_clocked": re.compile(r"^registers_clocked (\d+)\s*$", re.M),
    "cells": re.compile(r"^cells (\d+)\s*$", re.M),
    "area_um2": re.compile(r"^cell_area_um2 (\S+)\s*$", re.M),
    "time_unit": re.compile(r"^\s*time (\S+)\s*$", re.M),
    "setup": re.compile(r"^worst slack max (\S+)\s*$", re.M),
    "hold": re.compile(r"^worst slack min (\S+)\s*$", re.M),
}


class FlowReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{what} {path} is missing")
    return path.read_text(errors="replace")


def _number(text, what, path):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{path}: {what} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{path}: {what} is {text}, so nothing was timed")
    return value


def _one(pattern, text, what, path):
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowReportError(f"{path}: expected one {what} line, found {len(found)}")
    return found[0]


def route_violations(drc_report, route_log):
    """Violations left by the router: its DRC markers and the antenna nets it reports.

    The router leaves an empty DRC report when it is clean, so its own count in the log must agree
    with the markers, and the log must show that detail routing finished.
    """
    report = _read(drc_report, "DRC report")
    log = _read(route_log, "route log")

    # Count the markers
    markers = len(MARKER.findall(report))
    if markers == 0 and report.strip():
        raise FlowReportError(f"{drc_report}: text without any violation marker")

    # Compare with the router's last count
    if not ROUTER_DONE.search(log):
        raise FlowReportError(f"{route_log}: detail routing did not complete")
    counts = ROUTER_COUNT.findall(log)
    if not counts:
        raise FlowReportError(f"{route_log}: no violation count from the router")
    if int(counts[-1]) != markers:
        raise FlowReportError(f"{drc_report} holds {markers} markers, the router's last count is {counts[-1]}")

    # Add the antenna check after routing
    antennas = ANTENNA_COUNT.findall(log)
    if not antennas:
        raise FlowReportError(f"{route_log}: no antenna check")
    return {"drc_markers": markers, "antenna_nets": int(antennas[-1]),
            "route_violations": markers + int(antennas[-1])}


def timing_report(path):
    """Worst setup and hold slack in ns, with the design's size, from one corner's timing report."""
    text = _read(path, "timing report")
    fields = {name: _one(pattern, text, name, path) for name, pattern in STA_FIELDS.items()}

    # Convert to ns
    unit = fields["time_unit"]
    if unit not in TIME_UNITS_NS:
        raise FlowReportError(f"{path}: unknown time unit {unit}")
    scale = TIME_UNITS_NS[unit]

    # Refuse registers that no clock reaches, since they would pass untimed
    registers = int(fields["registers"])
    clocked = int(fields["registers_clocked"])
    if registers == 0:
        raise FlowReportError(f"{path}: the design holds no register")
    if clocked != registers:
        raise FlowReportError(f"{path}: {registers - clocked} of {registers} registers have no clock")

    return {
        "corner": fields["corner"],
        "setup_ns": _number(fields["setup"], "setup slack", path) * scale,
        "hold_ns": _number(fields["hold"], "hold slack", path) * scale,
        "registers": registers,
        "cells": int(fields["cells"]),
        "area_um2": _number(fields["area_um2"], "cell area", path),
    }


def worst(reports, corners=("slow", "fast")):
    """The worst setup and hold slack over the corners' reports, each with the corner that gave it."""
    by_corner = {}
    for report in reports:
        if report["corner"] in by_corner:
            raise FlowReportError(f"corner {report['corner']} is given twice")
        by_corner[report["corner"]] = report
    missing = [corner for corner in corners if corner not in by_corner]
    if missing:
        raise FlowReportError(f"no timing report for corner {', '.join(missing)}")

    # Check that both corners saw one design
    sizes = {(report["cells"], report["area_um2"]) for report in reports}
    if len(sizes) != 1:
        raise FlowReportError(f"the corners' reports disagree on the design: {sorted(sizes)}")

    setup = min(reports, key=lambda report: report["setup_ns"])
    hold = min(reports, key=lambda report: report["hold_ns"])
    return {"setup_ns": setup["setup_ns"], "setup_corner": setup["corner"],
            "hold_ns": hold["hold_ns"], "hold_corner": hold["corner"],
            "cells": reports[0]["cells"], "area_um2": reports[0]["area_um2"]}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of the routed control logic")
    parser.add_argument("--drc", required=True, help="the router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detail routing log")
    parser.add_argument("--sta", action="append", required=True, help="one corner's timing report")
    args = parser.parse_args(argv)

    try:
        routing = route_violations(args.drc, args.route_log)
        reports = [timing_report(path) for path in args.sta]
        timing = worst(reports)
    except FlowReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    # Print the figures
    for report in sorted(reports, key=lambda report: report["corner"]):
        print(f"flow report: {report['corner']} corner, setup {report['setup_ns']:.4f} ns, "
              f"hold {report['hold_ns']:.4f} ns")
    print(f"flow report: worst setup at {timing['setup_corner']}, worst hold at {timing['hold_corner']}")
    print(f"drc_markers = {routing['drc_markers']}")
    print(f"antenna_nets = {routing['antenna_nets']}")
    print(f"route_violations = {routing['route_violations']}")
    print(f"setup_slack_ns = {timing['setup_ns']:.4f}")
    print(f"hold_slack_ns = {timing['hold_ns']:.4f}")
    print(f"cells = {timing['cells']}")
    print(f"area_um2 = {timing['area_um2']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
