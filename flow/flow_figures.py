#!/usr/bin/env python3
"""Flow figures of the routed sequencer from the per-corner timing logs and the router's reports."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
FIGURE_LINE = re.compile(r"^(?P<name>[a-z_]+) = (?P<value>\S+)$")
CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "timing_problems", "electrical_violations")
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports an unconstrained design as a huge slack, which must never read as a pass.
LARGEST_SLACK_NS = 1000.0


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from error


def read_corner(path, corner):
    figures = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        name = line.split(" = ")[0]
        if name not in CORNER_FIGURES and name != "corner":
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            raise FigureError(f"{path}: garbled line '{line}'")
        if name in figures:
            raise FigureError(f"{path}: {name} printed twice")
        figures[name] = match.group("value")

    missing = [name for name in ("corner",) + CORNER_FIGURES if name not in figures]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    if figures["corner"] != corner:
        raise FigureError(f"{path}: timed at {figures['corner']}, expected {corner}")

    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(figures[name])
        except ValueError as error:
            raise FigureError(f"{path}: {name} is not a number: {figures[name]}") from error
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FigureError(f"{path}: {name} = {figures[name]}, no constrained path")
        result[name] = value
    for name in ("timing_problems", "electrical_violations"):
        if not figures[name].isdigit():
            raise FigureError(f"{path}: {name} is not a count: {figures[name]}")
        result[name] = int(figures[name])
    if result["timing_problems"]:
        raise FigureError(f"{path}: {result['timing_problems']} timing problems (unconstrained or unclocked)")
    return result


def count_route_violations(drc_report, metrics_path):
    listed = sum(1 for line in read_text(drc_report).splitlines()
                 if line.strip().startswith("violation type:"))
    try:
        metrics = json.loads(read_text(metrics_path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics_path}: not JSON: {error.msg}") from error
    counted = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(counted, bool) or not isinstance(counted, int) or counted < 0:
        raise FigureError(f"{metrics_path}: no count {ROUTE_METRIC}")
    if counted != listed:
        raise FigureError(f"{metrics_path} counts {counted} violations, {drc_report} lists {listed}")
    return counted


def worst_figures(corner_logs, drc_report, metrics_path):
    corners = {corner: read_corner(path, corner) for corner, path in corner_logs.items()}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FigureError(f"no timing at {', '.join(missing)}")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "route_violations": count_route_violations(drc_report, metrics_path),
    }, corners


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sta", action="append", default=[], metavar="CORNER=LOG", required=True)
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--metrics", required=True, help="detailed router's metrics JSON")
    args = parser.parse_args(argv)

    corner_logs = {}
    try:
        for item in args.sta:
            corner, separator, path = item.partition("=")
            if not separator or corner in corner_logs:
                raise FigureError(f"bad --sta {item}")
            corner_logs[corner] = path
        worst, corners = worst_figures(corner_logs, args.drc, args.metrics)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"flow_figures: {corner} setup {figures['setup_slack_ns']:.4f} ns, "
              f"hold {figures['hold_slack_ns']:.4f} ns, "
              f"{figures['electrical_violations']} slew, capacitance or fanout violations",
              file=sys.stderr)
    print(f"setup_slack_ns = {worst['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {worst['hold_slack_ns']:.4f}")
    print(f"route_violations = {worst['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
