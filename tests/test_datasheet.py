"""Tests of doc/datasheet.py on small inputs, with no simulation."""

import hashlib
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


@pytest.fixture
def config():
    return datasheet.read_config(CASES / "config.toml", root=CASES)


def reduced(config, name, path=CASES / "values.csv"):
    corners, rows = config
    values = datasheet.read_values(path, corners)
    return datasheet.reduce_row(rows[name], values[name], corners)


# min, typ, max

@pytest.mark.parametrize("name, low, typical, high", [
    ("gain", 70.75, 80.5, 90.25),         # rising order in the file, least value last
    ("power", 100.75, 200.25, 300.5),     # falling order, greatest value first
    ("settle", 50.5, 60.25, 78.5),        # two inputs at tt, the worse one is typ
    ("error", -12.25, -12.25, 11.5),      # two-sided limit, typ farthest from the middle
    ("noise", 1.5, 1.75, 2.25),
])
def test_reduction(config, name, low, typical, high):
    result = reduced(config, name)
    assert (result["min"], result["typ"], result["max"]) == (low, typical, high)


def test_row_without_typical_corner_has_no_typ(config):
    result = reduced(config, "leak_fast")
    assert result["typ"] is None
    assert result["min"] == result["max"] == 3.5
    assert result["condition"] == "fast, vin 0.30 V"


def test_conditions_and_classes(config):
    corners, rows = config
    assert reduced(config, "settle")["condition"] == "tt, slow and fast, vin 0.30, 0.38 V"
    assert reduced(config, "error")["condition"] == \
        "tt, vin 0.30, 0.38 V, mean ± 3 sigma of 30 samples"
    assert [rows[name]["class"] for name in ("gain", "settle", "noise")] == \
        ["binding", "project", "stretch"]
    assert list(corners) == ["tt", "slow", "fast"]
    assert not reduced(config, "noise")["met"]
    assert reduced(config, "gain")["met"]


# stale report

def write_report(folder, inputs):
    (folder / "report.json").write_text(json.dumps({
        "name": "abide_hold", "verdict": "PASS", "figures": {}, "checks": {}, "inputs": inputs}))


def test_stale_report_fails(tmp_path):
    deck = tmp_path / "benches" / "hold.sp"
    deck.parent.mkdir()
    deck.write_text("* hold bench\n")
    digest = hashlib.sha256(deck.read_bytes()).hexdigest()
    inputs = {"benches/../benches/hold.sp": digest, "build/layout/ota.gds": "0" * 64}
    write_report(tmp_path, inputs)
    assert datasheet.read_report(tmp_path, root=tmp_path)["verdict"] == "PASS"

    deck.write_text("* hold bench, changed\n")
    with pytest.raises(DatasheetError, match="benches/hold.sp"):
        datasheet.read_report(tmp_path, root=tmp_path)

    deck.unlink()
    assert datasheet.stale_inputs({"inputs": inputs}, tmp_path) == ["benches/hold.sp (missing)"]


def test_report_without_inputs_fails(tmp_path):
    write_report(tmp_path, {})
    with pytest.raises(DatasheetError, match="no inputs"):
        datasheet.read_report(tmp_path, root=tmp_path)


# missing or garbled inputs

@pytest.mark.parametrize("case, words", [
    ("values_no_netlist.csv", "header"),
    ("values_bad_number.csv", "9o.25"),
    ("values_bad_corner.csv", "no corner"),
    ("values_short_line.csv", "4 fields"),
])
def test_garbled_values_fail(config, case, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(CASES / case, config[0])


def test_missing_values_file_fails(config, tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.read_values(tmp_path / "values.csv", config[0])


def test_garbled_mc_summary_fails(tmp_path):
    path = tmp_path / "summary.md"
    path.write_text("| Corner | vin (V) | Samples | Mean (mV) | Sigma (mV) | abs(mean) + 3 sigma (mV) |\n"
                    "|---|---|---|---|---|---|\n"
                    "| tt | 0.30 | 200 | 1.118 | n/a | 12.754 |\n")
    with pytest.raises(DatasheetError, match="does not parse"):
        datasheet.read_mc_summary(path)


def test_script_exits_non_zero_without_runs(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"),
                             "--signoff", str(tmp_path), "--out", str(tmp_path / "out")],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "report.json: no such file" in result.stderr
    assert not (tmp_path / "out").exists()
