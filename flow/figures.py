#!/usr/bin/env python3
"""Figures of a finished flow/run.sh: routed slack at the slow and fast corners, routing DRC count."""

import json
import math
import re
import sys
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


def drc_violations(out):
    path = out / "logs" / STAGE / "5_2_route.json"
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})")
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ReportError(f"{path}: no detailedroute__route__drc_errors count")
    return count


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: figures.py OUT (the folder given to flow/run.sh)")
    out = Path(sys.argv[1])
    try:
        slacks = [corner_slacks(out, corner) for corner in CORNERS]
        violations = drc_violations(out)
    except ReportError as error:
        sys.exit(f"figures.py: {error}")

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.4f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.4f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
