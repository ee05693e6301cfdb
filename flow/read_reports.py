#!/usr/bin/env python3
# =============================================================================
# read_reports.py : sequencer flow figures from the final reports
# =============================================================================

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

PERIOD_NS = 31.25
CORNERS   = ("slow", "fast")
STAGE     = Path("sky130hd", "wake_sequencer", "base")
FIGURE    = re.compile(r"([a-z_]+) = (-?[0-9]+(?:\.[0-9]+)?)")


class ReportError(Exception):
    pass


# -----------------------------------------------------------------------------
# Readers
# -----------------------------------------------------------------------------

def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number under {key}")
    return value


def count_markers(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise ReportError(f"{path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


# Every line must be a figure, and each expected figure must be there once.
def read_figures(path, names):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE.fullmatch(line.strip())
        if not match or match[1] in figures:
            raise ReportError(f"{path}: unreadable line {line!r}")
        figures[match[1]] = float(match[2])
    missing = [name for name in names if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return figures


def slack(figures, name, path):
    value = figures[name]
    if abs(value) > PERIOD_NS:
        raise ReportError(f"{path}: {name} {value} means no constrained path")
    return value


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def main(work_home):
    logs    = work_home / "logs" / STAGE
    reports = work_home / "reports" / STAGE

    route_path = logs / "5_2_route.json"
    route      = read_metrics(route_path)
    route_drc  = metric(route, "detailedroute__route__drc_errors", route_path)
    antennas   = metric(route, "detailedroute__antenna__violating__nets", route_path)
    layout_drc = count_markers(reports / "6_drc.lyrdb")

    final_path = logs / "6_report.json"
    final      = read_metrics(final_path)
    instances  = metric(final, "finish__design__instance__count__stdcell", final_path)
    cell_area  = metric(final, "finish__design__instance__area__stdcell", final_path)
    core_area  = metric(final, "finish__design__core__area", final_path)

    setup = {}
    hold  = {}
    for corner in CORNERS:
        path    = reports / f"timing_{corner}.txt"
        figures = read_figures(path, ("setup_slack_ns", "hold_slack_ns"))
        setup[corner] = slack(figures, "setup_slack_ns", path)
        hold[corner]  = slack(figures, "hold_slack_ns", path)

    print(f"violations = {route_drc + antennas + layout_drc}")
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"route_drc_violations = {route_drc}")
    print(f"antenna_violations = {antennas}")
    print(f"layout_drc_violations = {layout_drc}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"instances = {instances}")
    print(f"cell_area_um2 = {cell_area:.1f}")
    print(f"core_area_um2 = {core_area:.1f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: read_reports.py WORK_HOME")
    try:
        main(Path(sys.argv[1]))
    except ReportError as error:
        sys.exit(f"read_reports.py: {error}")
