"""Tests of flow/figures.py on report and metric excerpts; the flow itself is not run."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
STAGE = Path("ihp-sg13g2", "abide_hold_sequencer", "base")


def build(out, slow="slow.rpt", fast="fast.rpt", route="route.json"):
    """Lay out a finished run's folder from case files; None leaves a file out."""
    reports = out / "reports" / STAGE
    logs = out / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for name, target in ((slow, reports / "6_timing_slow.rpt"),
                         (fast, reports / "6_timing_fast.rpt"),
                         (route, logs / "5_2_route.json")):
        if name is not None:
            shutil.copy(CASES / name, target)
    return out


def run(out):
    return subprocess.run([sys.executable, str(SCRIPT), str(out)],
                          capture_output=True, text=True, timeout=60)


def figures(out):
    result = run(out)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == \
        ["setup_slack_ns", "hold_slack_ns", "violations"]
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}


# known answers

def test_run_excerpts(tmp_path):
    # slow has the worse setup slack and fast the worse hold slack
    values = figures(build(tmp_path))
    assert values == {"setup_slack_ns": 6997.8027, "hold_slack_ns": 0.1121, "violations": 0}


def test_other_corner_worse(tmp_path):
    # fast has the worse setup slack and slow the worse, negative, hold slack
    values = figures(build(tmp_path, slow="slow_hold_worse.rpt", fast="fast_setup_worse.rpt"))
    assert values == {"setup_slack_ns": 3.75, "hold_slack_ns": -0.25, "violations": 0}


def test_routing_violations(tmp_path):
    values = figures(build(tmp_path, route="route_dirty.json"))
    assert values["violations"] == 3


# inputs that must fail

@pytest.mark.parametrize("files", [
    {"fast": None},
    {"slow": None},
    {"route": None},
    {"fast": "garbled.rpt"},
    {"slow": "no_hold.rpt"},
    {"fast": "unannotated.rpt"},
    {"route": "route_cut.json"},
    {"route": "route_no_count.json"},
])
def test_refuses(tmp_path, files):
    result = run(build(tmp_path, **files))
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("figures.py: ")


def test_refuses_empty_folder(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
