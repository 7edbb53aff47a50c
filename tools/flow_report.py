#!/usr/bin/env python3
"""Print the calibrator flow's figures from its reports.

Every figure comes from a report that the flow or flow/corner_sta.tcl wrote.
A missing report, key or value, or a line that is not understood, ends the
script with an error, so the bench never prints a figure it did not read.
"""
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTE_DRC = "detailedroute__route__drc_errors"
ROUTE_ANTENNA = "detailedroute__antenna__violating__nets"
CORNER_KEYS = ("setup_slack_ns", "hold_slack_ns", "core_area_um2", "cells")


class ReportError(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report at {path}")
    return path.read_text()


def route_violations(path):
    """Detailed routing DRC errors plus nets that break the antenna rule."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path} holds no metrics")
    counts = []
    for key in (ROUTE_DRC, ROUTE_ANTENNA):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ReportError(f"{path} has no count under {key}")
        counts.append(value)
    return sum(counts)


def drc_markers(path):
    """Markers in a KLayout report database, each with its multiplicity."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a report database: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path} has no item list")
    total = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise ReportError(f"{path} has an item with multiplicity '{multiplicity}'")
        total += int(multiplicity)
    return total


def read_corner(path):
    """The 'key value' lines of one corner's STA report."""
    found = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReportError(f"{path}:{number}: unparsed line '{line}'")
        key, text = words
        if key == "corner":
            found[key] = text
            continue
        if key not in CORNER_KEYS:
            raise ReportError(f"{path}:{number}: unknown key '{key}'")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{path}:{number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}:{number}: {key} is {text}")
        found[key] = value
    missing = [key for key in CORNER_KEYS if key not in found]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    return found


def worst_slack(corner):
    return min(corner["setup_slack_ns"], corner["hold_slack_ns"])


def figures(metrics, drc, corners):
    """The bench's figures, in the order they are printed."""
    if not corners:
        raise ReportError("no corner report was given")
    reports = {name: read_corner(path) for name, path in corners}
    first = next(iter(reports.values()))
    for name, report in reports.items():
        for key in ("core_area_um2", "cells"):
            if report[key] != first[key]:
                raise ReportError(f"the {name} corner was timed on another layout ({key} differs)")
    result = [("violations", route_violations(metrics) + drc_markers(drc))]
    for name, report in reports.items():
        result.append((f"slack_{name}_ns", worst_slack(report)))
    result.append(("area_um2", first["core_area_um2"]))
    result.append(("cells", int(first["cells"])))
    return result


def corner_argument(text):
    name, separator, path = text.partition("=")
    if not separator or not name.isidentifier() or not path:
        raise argparse.ArgumentTypeError(f"expected NAME=REPORT, got '{text}'")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--metrics", required=True, help="the detailed route stage's metrics (5_2_route.json)")
    parser.add_argument("--drc", required=True, help="KLayout's DRC report database (6_drc.lyrdb)")
    parser.add_argument("--corner", action="append", type=corner_argument, default=[], help="NAME=REPORT")
    options = parser.parse_args(argv)
    try:
        result = figures(options.metrics, options.drc, options.corner)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
