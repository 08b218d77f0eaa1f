"""Figures of a finished flow run: routing and antenna violations, and slack from the STA logs."""
import argparse
import json
import math
import re
import sys
from pathlib import Path

STA_FIGURES = ("setup_slack_ns", "hold_slack_ns", "electrical_violations")
MAX_FIGURE = 1.0e6


class FigureError(Exception):
    pass


def metric(metrics_file, key):
    try:
        metrics = json.loads(Path(metrics_file).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"cannot read {metrics_file}: {error}")
    if key not in metrics:
        raise FigureError(f"{metrics_file} has no {key}")
    value = metrics[key]
    if not isinstance(value, int) or value < 0:
        raise FigureError(f"{metrics_file}: {key} = {value!r} is not a count")
    return value


def drc_entries(report_file):
    try:
        text = Path(report_file).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {report_file}: {error}")
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


def sta_figures(log_file):
    try:
        text = Path(log_file).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {log_file}: {error}")
    warnings = [line for line in text.splitlines() if re.match(r"\s*(Warning|Error)\b", line)]
    if warnings:
        raise FigureError(f"{log_file}: {warnings[0].strip()}")
    figures = {}
    for name in STA_FIGURES:
        found = re.findall(rf"^{name} (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise FigureError(f"{log_file}: expected one {name} line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FigureError(f"{log_file}: {name} {found[0]!r} is not a number")
        # OpenSTA gives about 1e30 as the slack of a design with no timed path
        if not math.isfinite(value) or abs(value) > MAX_FIGURE:
            raise FigureError(f"{log_file}: {name} {found[0]} means that nothing was timed")
        figures[name] = value
    return figures


def flow_figures(route_metrics, drc_report, sta_logs):
    drc = metric(route_metrics, "detailedroute__route__drc_errors")
    entries = drc_entries(drc_report)
    if entries != drc:
        raise FigureError(f"{drc_report} lists {entries} violations, the router counted {drc}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    if not sta_logs:
        raise FigureError("no STA log")
    corners = [sta_figures(log) for log in sta_logs]
    electrical = sum(corner["electrical_violations"] for corner in corners)
    return {
        "violations": drc + antenna + int(electrical),
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-metrics", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--sta", action="append", default=[], required=True)
    args = parser.parse_args(argv)
    try:
        figures = flow_figures(args.route_metrics, args.drc_report, args.sta)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
