#!/usr/bin/env python3
# ------------------------------------------------------------------------------
#  flow_report.py   slack and violations of the routed burst_ctrl
# ------------------------------------------------------------------------------
"""Usage: flow_report.py DRC_LYRDB CORNER_REPORT...

DRC_LYRDB is KLayout's report of the final GDS, and each CORNER_REPORT is the
log of flow/report.tcl at one corner.
"""

import math
import pathlib
import sys
import xml.etree.ElementTree as ElementTree

SLACKS = ("setup_slack", "hold_slack")
COUNTS = ("route_drc", "antenna")
KEYS = ("corner", "constrained", *SLACKS, *COUNTS)

# OpenSTA reports 1e30 where no path is timed
NO_PATH_NS = 1e6


class FlowReportError(Exception):
    pass


# ------------------------------------------------------------------------------
#  Readers
# ------------------------------------------------------------------------------

def read_corner(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing corner report {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0] != "flow_report":
            continue
        if len(words) != 3 or words[1] not in KEYS:
            raise FlowReportError(f"{path}: unreadable line '{line.strip()}'")
        if words[1] in found:
            raise FlowReportError(f"{path}: {words[1]} is given twice")
        found[words[1]] = words[2]

    missing = [key for key in KEYS if key not in found]
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    if found["constrained"] != "yes":
        raise FlowReportError(f"{path}: check_setup found gaps in the constraints at corner {found['corner']}")

    figures = {"corner": found["corner"]}
    for key in SLACKS:
        try:
            value = float(found[key])
        except ValueError:
            raise FlowReportError(f"{path}: {key} '{found[key]}' is not a number") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise FlowReportError(f"{path}: {key} {found[key]} ns, so no path was timed")
        figures[key] = value
    for key in COUNTS:
        if not found[key].isdigit():
            raise FlowReportError(f"{path}: {key} '{found[key]}' is not a count")
        figures[key] = int(found[key])
    return figures


def read_drc(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing DRC report {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{path}: not a KLayout report database with items")
    return len(items.findall("item"))


# ------------------------------------------------------------------------------
#  Worst over corners
# ------------------------------------------------------------------------------

def summary(drc_items, corners):
    if not corners:
        raise FlowReportError("no corner report")
    names = [corner["corner"] for corner in corners]
    if len(set(names)) != len(names):
        raise FlowReportError(f"a corner is reported twice: {' '.join(names)}")
    return {
        "violations": drc_items + max(corner["route_drc"] for corner in corners)
                      + max(corner["antenna"] for corner in corners),
        "setup_slack": min(corner["setup_slack"] for corner in corners),
        "hold_slack": min(corner["hold_slack"] for corner in corners),
    }


def main(arguments):
    if len(arguments) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        drc_items = read_drc(arguments[0])
        corners = [read_corner(path) for path in arguments[1:]]
        figures = summary(drc_items, corners)
    except (FlowReportError, OSError) as error:
        print(f"flow_report.py: {error}", file=sys.stderr)
        return 1

    print(f"flow: {drc_items} DRC items in the GDS")
    for corner in corners:
        print(f"flow: {corner['corner']} corner, setup {corner['setup_slack']:.4f} ns, hold {corner['hold_slack']:.4f} ns, "
              f"{corner['route_drc']} routing and {corner['antenna']} antenna violations")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack = {figures['setup_slack']:.4f}")
    print(f"hold_slack = {figures['hold_slack']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
