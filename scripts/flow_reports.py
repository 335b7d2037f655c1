#!/usr/bin/env python3
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
SLACK_LINE = re.compile(r"^(\w+)\s+(setup|hold)\s+(\S+)$")
# OpenSTA's worst slack when no path is constrained
UNCONSTRAINED = 1e29


class FlowReportError(Exception):
    pass


def read_corner_slack(text):
    slack = {}
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise FlowReportError(f"unreadable slack line: {line}")
        corner, check, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise FlowReportError(f"unreadable slack: {line}")
        if not math.isfinite(number) or abs(number) >= UNCONSTRAINED:
            raise FlowReportError(f"no constrained path: {line}")
        if (corner, check) in slack:
            raise FlowReportError(f"{corner} {check} given twice")
        slack[(corner, check)] = number
    for corner in CORNERS:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise FlowReportError(f"{corner} {check} slack missing")
    return slack


def worst_slack(slack, check):
    return min(slack[(corner, check)] for corner in CORNERS)


def read_metric_count(text, key):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"unreadable metrics: {error}")
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowReportError(f"{key} missing from the metrics")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{key} is not a count: {value!r}")
    return value


def read_drc_count(text):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"unreadable DRC database: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowReportError("not a KLayout report database")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error.strerror}")


def figures(slack_path, route_metrics_path, drc_path):
    slack = read_corner_slack(read_text(slack_path))
    route_metrics = read_text(route_metrics_path)
    route = read_metric_count(route_metrics, "detailedroute__route__drc_errors")
    antenna = read_metric_count(route_metrics, "detailedroute__antenna__violating__nets")
    drc = read_drc_count(read_text(drc_path))
    return {
        "setup_slack_ns": worst_slack(slack, "setup"),
        "hold_slack_ns": worst_slack(slack, "hold"),
        "violations": route + antenna + drc,
    }, {"route": route, "antenna": antenna, "drc": drc}


def main(argv):
    if len(argv) != 4:
        print("usage: flow_reports.py SLACK ROUTE_METRICS DRC_DATABASE", file=sys.stderr)
        return 2
    try:
        values, parts = figures(*argv[1:])
    except FlowReportError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        return 1
    print(f"routing {parts['route']}, antenna {parts['antenna']}, KLayout DRC {parts['drc']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
