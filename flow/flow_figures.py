#!/usr/bin/env python3
"""Flow figures of the routed sequencer from the per-corner timing logs and the router's reports."""

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
COUNT_LINE = re.compile(r"^(?P<name>corner|timing_problems|electrical_violations) = (?P<value>\S+)$")
SLACK_LINE = re.compile(r"^worst slack (?P<check>max|min) (?P<value>\S+)$")
SLACK_FIGURES = {"max": "setup_slack_ns", "min": "hold_slack_ns"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports an unconstrained design as a huge or infinite slack, which must never read as a pass.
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
    """Slack from report_worst_slack and the counts that flow/sta.tcl prints after it."""
    found = {}
    for line in read_text(path).splitlines():
        line = line.strip()
        if line.startswith("worst slack "):
            match = SLACK_LINE.match(line)
            key = SLACK_FIGURES[match.group("check")] if match else None
        elif line.split(" = ")[0] in ("corner", "timing_problems", "electrical_violations"):
            match = COUNT_LINE.match(line)
            key = match.group("name") if match else None
        else:
            continue
        if not match:
            raise FigureError(f"{path}: garbled line '{line}'")
        if key in found:
            raise FigureError(f"{path}: {key} printed twice")
        found[key] = match.group("value")

    expected = ("corner", "setup_slack_ns", "hold_slack_ns", "timing_problems", "electrical_violations")
    missing = [name for name in expected if name not in found]
    if missing:
        raise FigureError(f"{path}: no {', '.join(missing)}")
    if found["corner"] != corner:
        raise FigureError(f"{path}: timed at {found['corner']}, expected {corner}")

    result = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        try:
            value = float(found[name])
        except ValueError as error:
            raise FigureError(f"{path}: {name} is not a number: {found[name]}") from error
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FigureError(f"{path}: {name} is {found[name]}, no constrained path")
        result[name] = value
    for name in ("timing_problems", "electrical_violations"):
        if not re.fullmatch(r"[0-9]+", found[name]):
            raise FigureError(f"{path}: {name} is not a count: {found[name]}")
        result[name] = int(found[name])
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
        "electrical_violations": max(figures["electrical_violations"] for figures in corners.values()),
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
            if not separator or corner not in CORNERS or corner in corner_logs:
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
    print(f"electrical_violations = {worst['electrical_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
