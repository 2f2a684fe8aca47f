"""Figures of an ORFS run of the calibration logic: violations and worst slack of each check over its corners."""

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "recovery", "removal")

# the flow's own worst over the corners, which must agree
METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

# Global density and window coverage are chip-level rules that only fill after assembly can meet, and signoff
# leaves them out of a plain block's drc too. Markers under any other rule count.
DENSITY_WORDS = ("density", "coverage")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path} has no number under {key}")
    return value


def count(value, what):
    if value < 0 or value != int(value):
        raise ReportError(f"{what} is not a count: {value}")
    return int(value)


def route_violations(path):
    """Detailed router's violations after its last iteration, and nets that still break the antenna rule."""
    metrics = read_metrics(path)
    drc = count(metric(metrics, "detailedroute__route__drc_errors", path), "route violations")
    antenna = count(metric(metrics, "detailedroute__antenna__violating__nets", path), "antenna nets")
    return drc + antenna


def drc_markers(path):
    """Markers of the KLayout deck's report database, less those of density rules."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise ReportError(f"{path} is not a report database")
    descriptions = {
        category.findtext("name", "").strip("'"): category.findtext("description", "").lower()
        for category in root.iter("category") if category.find("name") is not None
    }
    markers = 0
    for item in root.find("items").iter("item"):
        rule = item.findtext("category", "").strip("'")
        if rule not in descriptions:
            raise ReportError(f"{path}: a marker under the unknown rule {rule!r}")
        if not any(word in descriptions[rule] for word in DENSITY_WORDS):
            markers += 1
    return markers


def corner_slacks(path):
    """Lines 'CORNER CHECK SECONDS' into {(corner, check): ns}."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in CHECKS:
            raise ReportError(f"{path}:{number}: cannot read {line!r}")
        if (fields[0], fields[1]) in slacks:
            raise ReportError(f"{path}:{number}: a second {fields[1]} slack at {fields[0]}")
        try:
            seconds = float(fields[2])
        except ValueError:
            raise ReportError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        # OpenSTA gives 1e30 for a check that has no path: that is nothing timed, not a large slack
        if not math.isfinite(seconds) or abs(seconds) >= 1.0:
            raise ReportError(f"{path}:{number}: no {fields[1]} path timed at {fields[0]}")
        slacks[fields[0], fields[1]] = seconds * 1e9
    return slacks


def worst(slacks, check, corners=CORNERS):
    missing = [corner for corner in corners if (corner, check) not in slacks]
    if missing:
        raise ReportError(f"no {check} slack for the corner {', '.join(missing)}")
    return min(slacks[corner, check] for corner in corners)


def figures(logs, reports):
    violations = route_violations(Path(logs) / "5_2_route.json") + drc_markers(Path(reports) / "6_drc.lyrdb")
    slacks = corner_slacks(Path(reports) / "6_corner_slack.rpt")
    final = Path(logs) / "6_report.json"
    metrics = read_metrics(final)
    result = {"violations": violations}
    for check in CHECKS:
        value = worst(slacks, check)
        if check in METRICS:
            reference = metric(metrics, METRICS[check], final)
            if abs(value - reference) > 1e-3:
                raise ReportError(f"worst {check} slack {value:.4f} ns over the corners, but {reference} in {final}")
        result[f"{check}_slack_ns"] = value
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--logs", required=True, help="the run's log folder")
    parser.add_argument("--reports", required=True, help="the run's report folder")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.logs, arguments.reports)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {result['violations']}")
    for check in CHECKS:
        print(f"{check}_slack_ns = {result[f'{check}_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
