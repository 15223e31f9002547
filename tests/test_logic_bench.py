"""Tests of logic/failures.py, which sums the counts of the logic benches' logs."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "logic" / "failures.py"
CASES = ROOT / "tests" / "cases" / "logic"


def run(*logs):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, logs)],
                          capture_output=True, text=True, timeout=60)


def count_lines(text):
    return [line for line in text.splitlines() if line.startswith("failures")]


def test_known_sum():
    result = run(CASES / "tb_sequencer.log", CASES / "reset_test.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 8"
    assert count_lines(result.stdout) == ["failures = 8"]


@pytest.mark.parametrize("case", ["missing_count.log", "garbled_count.log"])
def test_bad_log_fails(case):
    result = run(CASES / "tb_sequencer.log", CASES / case)
    assert result.returncode != 0
    assert count_lines(result.stdout) == []
    assert case in result.stderr


@pytest.mark.parametrize(
    "text",
    ["", "failures = 0\nfailures = 0\n", "failures = -1\n", "failures = \n", "failures = 1e3\n", "Failures = 2\n"],
    ids=["empty", "two counts", "negative", "no number", "not an integer", "capital"],
)
def test_unreadable_count_fails(tmp_path, text):
    log = tmp_path / "bench.log"
    log.write_text(text)
    result = run(CASES / "tb_sequencer.log", log)
    assert result.returncode != 0
    assert count_lines(result.stdout) == []


def test_missing_log_fails(tmp_path):
    result = run(CASES / "tb_sequencer.log", tmp_path / "absent.log")
    assert result.returncode != 0
    assert count_lines(result.stdout) == []


def test_no_log_fails():
    assert run().returncode != 0
