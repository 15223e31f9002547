#!/usr/bin/env python3
"""Figures of a finished flow/run.sh: routed slack at the slow and fast corners, the router's
DRC count, the flow's own antenna check and its KLayout DRC by rule."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

STAGE = Path("ihp-sg13g2", "abide_hold_sequencer", "base")
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"can't read {path}: {error.strerror}")


def one_number(text, pattern, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one line matching {pattern!r}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ReportError(f"{path}: {found[0]!r} is not a number")
    return value


def corner_slacks(out, corner):
    path = out / "reports" / STAGE / f"6_timing_{corner}.rpt"
    text = read(path)

    # Parasitics from the SPEF on every driver
    for kind in ("unannotated", "partially unannotated"):
        count = one_number(text, rf"^Found (\S+) {kind} drivers\.$", path)
        if count != 0:
            raise ReportError(f"{path}: {count:g} {kind} drivers, so the slack lacks parasitics")

    setup = one_number(text, r"^worst slack max (\S+)$", path)
    hold = one_number(text, r"^worst slack min (\S+)$", path)
    return setup, hold


def route_metrics(out):
    """The detailed router's metrics as (key, value) pairs in file order; keys may repeat."""
    path = out / "logs" / STAGE / "5_2_route.json"
    try:
        metrics = json.loads(read(path), object_pairs_hook=list)
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    if not isinstance(metrics, list):
        raise ReportError(f"{path}: not a JSON object")
    return path, metrics


def last_count(metrics, key, path):
    values = [value for name, value in metrics if name == key]
    if not values or type(values[-1]) is not int or values[-1] < 0:
        raise ReportError(f"{path}: no {key} count")
    return values[-1]


def drc_violations(out):
    path, metrics = route_metrics(out)
    return last_count(metrics, "detailedroute__route__drc_errors", path)


# Lines of check_antennas' report, which lists only the violating nets
ANTENNA_LINES = (
    ("net", re.compile(r"Net: \S+")),
    ("pin", re.compile(r"  Pin: +\S+ \(\S+\)")),
    ("layer", re.compile(r"    Layer: \S+")),
    ("ratio", re.compile(r"      (?:Partial|Cumulative) area ratio: +(\S+)")),
    ("required", re.compile(r"      Required ratio: +(\S+) "
                            r"\((?:Gate area|Cumulative area|Side area|Cumulative side area)\)"
                            r"( \(VIOLATED\))?")),
)

# What each line may follow
ANTENNA_AFTER = {
    "net": {None, "required"},
    "pin": {"net", "required"},
    "layer": {"pin", "required"},
    "ratio": {"layer", "required"},
    "required": {"ratio"},
}


def antenna_nets(path):
    """Violating nets in check_antennas' report, every line read."""
    nets = 0
    violated = True
    previous = None
    for number, line in enumerate(read(path).splitlines(), start=1):
        line = line.rstrip()
        if not line:
            continue
        for kind, pattern in ANTENNA_LINES:
            match = pattern.fullmatch(line)
            if match:
                break
        else:
            raise ReportError(f"{path}:{number}: unparsed line {line!r}")
        if previous not in ANTENNA_AFTER[kind]:
            raise ReportError(f"{path}:{number}: {kind} line after a {previous or 'start'} line")
        if kind in ("ratio", "required"):
            try:
                float(match.group(1))
            except ValueError:
                raise ReportError(f"{path}:{number}: {match.group(1)!r} is not a ratio")
        if kind == "net":
            if not violated:
                raise ReportError(f"{path}:{number}: the net before has no violated ratio")
            nets += 1
            violated = False
        if kind == "required" and match.group(2):
            violated = True
        previous = kind
    if previous not in (None, "required") or not violated:
        raise ReportError(f"{path}: the last net is cut short or has no violated ratio")
    return nets


def antenna_violations(out):
    """Nets that break an antenna rule after detailed routing, by the flow's last check_antennas."""
    metrics_path, metrics = route_metrics(out)
    count = last_count(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    path = out / "reports" / STAGE / "drt_antennas.log"
    listed = antenna_nets(path)
    if listed != count:
        raise ReportError(f"{path}: {listed} violating nets, but {metrics_path.name} counts {count}")
    return count


def figure_name(rule):
    return "drc_" + re.sub(r"[^a-z0-9]+", "_", rule.lower()).strip("_")


def drc_rules(out):
    """Markers of the flow's KLayout DRC (make drc) for every rule of its deck, in deck order."""
    path = out / "reports" / STAGE / "6_drc.lyrdb"
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not XML ({error})")
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: not a KLayout report database")

    counts = {}
    for category in categories:
        name = (category.findtext("name") or "").strip()
        nested = category.find("categories")
        if category.tag != "category" or not name:
            raise ReportError(f"{path}: a rule without a name")
        if nested is not None and len(nested):
            raise ReportError(f"{path}: rule {name} has rules of its own")
        if name in counts:
            raise ReportError(f"{path}: rule {name} is listed twice")
        counts[name] = 0
    if not counts:
        raise ReportError(f"{path}: no rules")

    # KLayout quotes a rule name that holds a dot, which would otherwise mark a nested rule.
    for item in items:
        name = (item.findtext("category") or "").strip()
        if len(name) >= 2 and name[0] == name[-1] == "'":
            name = name[1:-1]
        if item.tag != "item" or name not in counts:
            raise ReportError(f"{path}: a marker of no listed rule ({name!r})")
        counts[name] += 1

    figures = {}
    for name, count in counts.items():
        figure = figure_name(name)
        if figure in figures or figure in ("drc_", "drc_total"):
            raise ReportError(f"{path}: rule {name} gives the figure name {figure}, which is taken or empty")
        figures[figure] = count

    log = out / "logs" / STAGE / "6_drc.log"
    total = one_number(read(log), r"^Number of DRC errors: (\S+)$", log)
    if total != sum(counts.values()):
        raise ReportError(f"{log}: {total:g} DRC errors, but {path.name} holds {sum(counts.values())}")
    return figures


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py OUT (the folder given to flow/run.sh)")
    out = Path(sys.argv[1])
    try:
        slacks = [corner_slacks(out, corner) for corner in CORNERS]
        violations = drc_violations(out)
        antennas = antenna_violations(out)
        rules = drc_rules(out)
    except ReportError as error:
        sys.exit(f"figures.py: {error}")

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")
    print(f"violations = {violations}")
    print(f"antenna_violations = {antennas}")
    print(f"drc_total = {sum(rules.values())}")
    for figure, count in rules.items():
        print(f"{figure} = {count}")


if __name__ == "__main__":
    main()
