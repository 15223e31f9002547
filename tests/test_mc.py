"""Tests of benches/mc.py on run folders laid out as signoff sim leaves them."""

import math
import shutil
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


# trimmed held error, from the trim bench

def write_trim_run(runs, corner, samples):
    """samples: [(error_low_mv, error_high_mv, error_mv, code_abs), ...], numbered from 1."""
    bench = runs / "trim" / corner / "spec" / "trim"
    for number, (low, high, worse, code) in enumerate(samples, start=1):
        folder = bench / f"{corner}_sample_{number}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(
            f"code = {-code}\ncode_abs = {code}\nsign = 1\nerror_low_mv = {low}\nerror_high_mv = {high}\n"
            f"error_mv = {worse}\nuntrimmed_mv = 4.2\n")


def run_trim(runs, *plans):
    summary = runs / "summary.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(runs), str(summary), *plans, "--vin", "0.3,0.38",
                             "--trim", str(runs / "trim")], capture_output=True, text=True, timeout=60)
    return result, summary


def trim_rows(text):
    """({(corner, vin): (samples, mean, sigma, bound)}, {corner: (samples, largest code)}) of the trim tables."""
    errors, codes = {}, {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[1] in ("0.30 V", "0.38 V", "worse of the two"):
            errors[cells[0], cells[1]] = (int(cells[2]), *map(float, cells[3:]))
        elif len(cells) == 3 and cells[1].isdigit():
            codes[cells[0]] = (int(cells[1]), int(cells[2]))
    return errors, codes


def trim_case(runs, corner="tt"):
    write_run(runs, corner, {0.3: [1, 2, 3, 4], 0.38: [1, 2, 3, 4]})
    write_trim_run(runs, corner, [(0.5, -1.0, -1.0, 3), (1.5, 2.0, 2.0, 29), (-0.5, 0.0, -0.5, 5), (0.5, 1.0, 1.0, 0)])


def test_trimmed_statistics_beside_the_untrimmed(tmp_path):
    trim_case(tmp_path)
    result, summary = run_trim(tmp_path, "tt:4")
    assert result.returncode == 0, result.stderr
    assert summary.read_text().endswith(result.stdout)
    assert rows(result.stdout.split("\n\n")[0])["tt", 0.3] == pytest.approx((4, 2.5, 1.291, 6.373), abs=1e-3)
    errors, codes = trim_rows(result.stdout)
    low = statistics.stdev([0.5, 1.5, -0.5, 0.5])
    assert errors["tt", "0.30 V"] == pytest.approx((4, 0.5, low, 0.5 + 3 * low), abs=1e-3)
    high = statistics.stdev([-1.0, 2.0, 0.0, 1.0])
    assert errors["tt", "0.38 V"] == pytest.approx((4, 0.5, high, 0.5 + 3 * high), abs=1e-3)
    worse = statistics.stdev([-1.0, 2.0, -0.5, 1.0])
    assert errors["tt", "worse of the two"] == pytest.approx((4, 0.375, worse, 0.375 + 3 * worse), abs=1e-3)
    assert codes == {"tt": (4, 29)}


def test_trimmed_negative_mean_counts_by_magnitude(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2], 0.38: [1, 2]})
    write_trim_run(tmp_path, "tt", [(-1.0, -3.0, -3.0, 4), (-2.0, -4.0, -4.0, 6)])
    result, _ = run_trim(tmp_path, "tt:2")
    assert result.returncode == 0, result.stderr
    errors, _ = trim_rows(result.stdout)
    assert errors["tt", "0.30 V"][1:] == pytest.approx((-1.5, 0.7071, 1.5 + 3 * 0.7071), abs=1e-3)
    assert errors["tt", "0.38 V"][3] == pytest.approx(3.5 + 3 * 0.7071, abs=1e-3)


@pytest.mark.parametrize("codes", [(3, 29, 5), (29, 3, 5), (5, 3, 29)])
def test_largest_code_in_any_order(tmp_path, codes):
    write_run(tmp_path, "slow", {0.3: [1, 2, 3], 0.38: [1, 2, 3]})
    write_trim_run(tmp_path, "slow", [(1.0, 1.0, 1.0, code) for code in codes])
    result, _ = run_trim(tmp_path, "slow:3")
    assert result.returncode == 0, result.stderr
    assert trim_rows(result.stdout)[1] == {"slow": (3, 29)}


def test_trimmed_corners_in_given_order(tmp_path):
    trim_case(tmp_path, "tt")
    trim_case(tmp_path, "fast")
    result, _ = run_trim(tmp_path, "tt:4", "fast:4")
    assert result.returncode == 0, result.stderr
    assert [corner for corner, _ in trim_rows(result.stdout)[0]] == ["tt"] * 3 + ["fast"] * 3
    assert list(trim_rows(result.stdout)[1]) == ["tt", "fast"]


def test_no_trim_table_without_trim_runs(tmp_path):
    trim_case(tmp_path)
    result, _ = run(tmp_path, "tt:4")
    assert result.returncode == 0, result.stderr
    assert trim_rows(result.stdout) == ({}, {})


def test_plain_trim_run_is_not_a_sample(tmp_path):
    trim_case(tmp_path)
    plain = tmp_path / "trim" / "tt" / "spec" / "trim" / "tt"
    plain.mkdir()
    (plain / "command.log").write_text("error_mv = 99\n")
    result, _ = run_trim(tmp_path, "tt:4")
    assert result.returncode == 0, result.stderr
    assert trim_rows(result.stdout)[0]["tt", "worse of the two"][1] == pytest.approx(0.375)


def refuses_trim(runs, *plans):
    result, summary = run_trim(runs, *plans)
    assert result.returncode != 0
    assert result.stdout == ""
    assert not summary.exists()
    return result.stderr


def test_trim_refuses_missing_sample(tmp_path):
    trim_case(tmp_path)
    shutil.rmtree(tmp_path / "trim" / "tt" / "spec" / "trim" / "tt_sample_3")
    assert "missing" in refuses_trim(tmp_path, "tt:4")


def test_trim_refuses_extra_sample(tmp_path):
    write_run(tmp_path, "tt", {0.3: [1, 2, 3], 0.38: [1, 2, 3]})
    write_trim_run(tmp_path, "tt", [(1.0, 1.0, 1.0, 1)] * 4)
    assert "not one of" in refuses_trim(tmp_path, "tt:3")


def test_trim_refuses_missing_corner(tmp_path):
    trim_case(tmp_path, "tt")
    write_run(tmp_path, "fast", {0.3: [1, 2, 3, 4], 0.38: [1, 2, 3, 4]})
    assert "no such folder" in refuses_trim(tmp_path, "tt:4", "fast:4")


def test_trim_refuses_missing_log(tmp_path):
    trim_case(tmp_path)
    (tmp_path / "trim" / "tt" / "spec" / "trim" / "tt_sample_2" / "command.log").unlink()
    assert "no such file" in refuses_trim(tmp_path, "tt:4")


@pytest.mark.parametrize("old, new, name", [
    ("error_mv = 2.0\n", "", "error_mv"),
    ("error_low_mv = 1.5\n", "error_low_mv = nan\n", "error_low_mv"),
    ("error_high_mv = 2.0\n", "error_high_mv = 2.0\nerror_high_mv = 2.0\n", "error_high_mv"),
    ("code_abs = 29\n", "code_abs = 2x\n", "code_abs"),
    ("code_abs = 29\n", "code_abs = 32\n", "code_abs"),
    ("code_abs = 29\n", "code_abs = 2.5\n", "code_abs"),
    ("code_abs = 29\n", "code_abs = -1\n", "code_abs"),
])
def test_trim_refuses_garbled_log(tmp_path, old, new, name):
    trim_case(tmp_path)
    log = tmp_path / "trim" / "tt" / "spec" / "trim" / "tt_sample_2" / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    assert name in refuses_trim(tmp_path, "tt:4")
