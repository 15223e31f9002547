"""Tests of benches/mc.py on run folders laid out as signoff sim leaves them."""

import math
import statistics
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "mc.py"


def write_run(runs, corner, samples, extra_figures=True):
    """samples: {vin: [error_mv, ...]}, numbered from 1 as signoff numbers its seeds."""
    bench = runs / corner / "spec" / "hold"
    for vin, values in samples.items():
        plain = bench / f"{corner}_vin_{vin}"
        plain.mkdir(parents=True, exist_ok=True)
        (plain / "post.log").write_text("error_mv = 99\nforward_mv = 120\n")
        for number, value in enumerate(values, start=1):
            folder = bench / f"{corner}_vin_{vin}_sample_{number}"
            folder.mkdir(parents=True)
            text = f"error_mv = {value}\n"
            if extra_figures:
                text += "forward_mv = 121.5\n"
            (folder / "post.log").write_text(text)


def run(runs, *plans, vin="0.3,0.38"):
    summary = runs / "summary.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(summary), *plans, "--vin", vin],
                            capture_output=True, text=True, timeout=60)
    return result, summary


def rows(text):
    found = {}
    for line in text.splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        found[cells[0], float(cells[1])] = (int(cells[2]), *map(float, cells[3:]))
    return found


def succeeds(runs, *plans, **options):
    result, summary = run(runs, *plans, **options)
    assert result.returncode == 0, result.stderr
    assert summary.read_text().endswith(result.stdout)
    return rows(result.stdout)


def refuses(runs, *plans, **options):
    result, summary = run(runs, *plans, **options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not summary.exists()
    return result.stderr


# known answers

def test_mean_sigma_and_bound(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2, 3, 4], 0.38: [10, 10, 10, 14]})
    found = succeeds(tmp_path, "tt:4")
    sigma = statistics.stdev([1, 2, 3, 4])
    assert sigma == pytest.approx(1.2910, abs=1e-4)
    assert found["tt", 0.3] == pytest.approx((4, 2.5, 1.291, 2.5 + 3 * 1.2910), abs=1e-3)
    assert found["tt", 0.38] == pytest.approx((4, 11.0, 2.0, 17.0), abs=1e-3)


def test_negative_mean_counts_by_magnitude(tmp_path):
    write_run(tmp_path, "slow", {0.3: [-1, -2, -3, -4], 0.38: [4, 3, 2, 1]})
    found = succeeds(tmp_path, "slow:4")
    assert found["slow", 0.3][1] == pytest.approx(-2.5, abs=1e-3)
    assert found["slow", 0.3][3] == pytest.approx(2.5 + 3 * 1.2910, abs=1e-3)
    assert found["slow", 0.38][3] == pytest.approx(found["slow", 0.3][3], abs=1e-6)


def test_sample_sigma_not_population(tmp_path):
    write_run(tmp_path, "tt", {0.3: [0, 2], 0.38: [0, 2]})
    found = succeeds(tmp_path, "tt:2")
    assert found["tt", 0.3][2] == pytest.approx(math.sqrt(2), abs=1e-3)


def test_several_corners_in_given_order(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2, 3], 0.38: [1, 2, 3]})
    write_run(tmp_path, "fast", {0.3: [5, 6], 0.38: [7, 9]})
    result, summary = run(tmp_path, "tt:3", "fast:2")
    assert result.returncode == 0, result.stderr
    found = rows(result.stdout)
    assert list(found) == [("tt", 0.3), ("tt", 0.38), ("fast", 0.3), ("fast", 0.38)]
    assert found["fast", 0.38] == pytest.approx((2, 8.0, math.sqrt(2), 8 + 3 * math.sqrt(2)), abs=1e-3)


def test_plain_runs_are_not_samples(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 3], 0.38: [1, 3]})
    found = succeeds(tmp_path, "tt:2")
    assert found["tt", 0.3][1] == pytest.approx(2.0)


# missing or garbled samples

def test_refuses_missing_sample(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2, 3], 0.38: [1, 2, 3]})
    assert "missing" in refuses(tmp_path, "tt:4")


def test_refuses_extra_sample(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2, 3], 0.38: [1, 2, 3]})
    assert "not one of" in refuses(tmp_path, "tt:2")


def test_refuses_missing_input(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2, 3]})
    assert "0.38" in refuses(tmp_path, "tt:3")


def test_refuses_stray_input(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.34: [1, 2], 0.38: [1, 2]})
    assert "not one of" in refuses(tmp_path, "tt:2")


def test_refuses_missing_corner(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.38: [1, 2]})
    assert "no such folder" in refuses(tmp_path, "tt:2", "slow:2")


def test_refuses_missing_log(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.38: [1, 2]})
    (tmp_path / "tt" / "spec" / "hold" / "tt_vin_0.38_sample_2" / "post.log").unlink()
    assert "no such file" in refuses(tmp_path, "tt:2")


@pytest.mark.parametrize("text", ["error_mv = abc\n", "error_mv = nan\n", "forward_mv = 1\n",
                                  "error_mv = 1\nerror_mv = 2\n", ""])
def test_refuses_garbled_log(tmp_path, text):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.38: [1, 2]})
    (tmp_path / "tt" / "spec" / "hold" / "tt_vin_0.3_sample_1" / "post.log").write_text(text)
    assert "error_mv" in refuses(tmp_path, "tt:2")


@pytest.mark.parametrize("plan", ["tt", "tt:1", "tt:x", ":30"])
def test_refuses_garbled_plan(tmp_path, plan):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.38: [1, 2]})
    assert "CORNER:SAMPLES" in refuses(tmp_path, plan)


def test_refuses_corner_given_twice(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.38: [1, 2]})
    assert "twice" in refuses(tmp_path, "tt:2", "tt:2")
