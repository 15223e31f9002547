"""Tests of doc/datasheet.py on small inputs, with no simulation."""

import hashlib
import json
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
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


# sequencer interface

SEQUENCERS = CASES / "sequencer"
LOGIC_LOG = CASES / "logic" / "tb_sequencer.log"


def test_sequencer_ports():
    ports = datasheet.sequencer_ports(ROOT / "rtl" / "abide_hold_sequencer.sv")
    assert ports == {"clk": "input", "rst_n": "input", "start": "input", "en": "output",
                     "track": "output", "hold": "output", "ready": "output"}
    with pytest.raises(DatasheetError, match="busy"):
        datasheet.sequencer_ports(SEQUENCERS / "extra_port.sv")


def test_logic_latencies():
    latencies = datasheet.logic_latencies(LOGIC_LOG)
    assert latencies == {
        "start rising to en rising": (20.0, 30.0, 368),
        "start falling to en falling": (20.0, 30.0, 337),
        "rst_n rising to en rising": (40.0, 50.0, 33),
        "least low time": (30.0, 30.0, 80),
    }


def edited_log(tmp_path, old, new):
    text = LOGIC_LOG.read_text()
    assert old in text
    path = tmp_path / "tb_sequencer.log"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, words", [
    ("start rising to en rising: 20.000 to 30.000 us over 368 conversions", "",
     "0 lines of start rising to en rising"),
    ("start falling to en falling: 20.000 to 30.000", "start falling to en falling: 20.0x0 to 30.000",
     "not a number"),
    ("rst_n rising to en rising, start high: 40.000 to 50.000",
     "rst_n rising to en rising, start high: 50.000 to 40.000", "runs from 50.0 to 40.0"),
    ("took en low: 80 drops", "took en low: 0 drops", "0 lines of least low time"),
    ("over 337 conversions", "over 337 conversions\nstart falling to en falling: 20.000 to 30.000 us "
     "over 337 conversions", "2 lines of start falling"),
])
def test_garbled_logic_latencies_fail(tmp_path, old, new, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.logic_latencies(edited_log(tmp_path, old, new))


def test_missing_logic_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no such file"):
        datasheet.logic_latencies(tmp_path / "tb_sequencer.log")


def test_interface_timing():
    edges = {"track falls": 80e-6, "hold rises": 90e-6, "ready rises": 100e-6}
    latencies = {"start rising to en rising": (20.0, 30.0, 5),
                 "start falling to en falling": (21.0, 29.0, 4),
                 "rst_n rising to en rising": (40.0, 50.0, 3),
                 "least low time": (30.0, 30.0, 2)}
    timing = {name: (times, source) for name, times, source
              in datasheet.interface_timing(latencies, edges)}
    assert timing["en rising to ready rising"][0] == pytest.approx((100.0, 100.0))
    assert timing["en rising to hold rising"][0] == pytest.approx((90.0, 90.0))
    assert timing["en rising to track falling"][0] == pytest.approx((80.0, 80.0))
    assert timing["start rising to en and track rising"] == ((20.0, 30.0), "logic bench, 5 conversions")
    assert timing["start rising to ready rising"][0] == pytest.approx((120.0, 130.0))
    assert timing["start falling to every output low"] == ((21.0, 29.0), "logic bench, 4 conversions")
    assert timing["least time that start is low"] == ((30.0, 30.0), "logic bench, 2 lows that took en low")
    assert timing["rst_n falling to every output low"] == (None, "reset test")
    assert timing["rst_n rising to en rising, start high"][0] == (40.0, 50.0)
    assert datasheet.span((2, 3), 10, "us") == "20 to 30 us"
    assert datasheet.span((8, 8)) == "8"


# corner runs

CORNERS = CASES / "corners"


def corner_run(runs, bench, signoff=CORNERS / "signoff"):
    return datasheet.corner_run(runs, "tt", bench, signoff, benches=CORNERS / "benches")


def test_psrr_run():
    run = corner_run(CORNERS / "runs", "psrr")
    found = run["figures"]
    assert run["inputs"] == {"low": 0.30, "mid": 0.34, "high": 0.38}
    assert (found["rejection_1khz_low_db"], found["rejection_1khz_mid_db"],
            found["rejection_1khz_high_db"]) == (26, 24, 22)
    assert (found["worst_db"], found["worst_hz"]) == (2, 1e6)

    frequency, rejection = datasheet.rejection_curve(run["data"], "mid")
    assert list(frequency) == [10, 100, 1e3, 1e4, 1e5, 1e6]
    assert np.allclose(rejection, [30, 30, 24, 9, 3, 7])

    # least of every corner and input, with the least input listed first and last
    runs = {"tt": run, "fast": {**run, "figures": {**found, "worst_low_db": 1.5}}}
    assert datasheet.least_rejection(runs) == (1.5, 1e5, "fast", 0.30)
    runs["fast"]["figures"]["worst_low_db"] = 4
    runs["tt"] = {**run, "figures": {**found, "worst_high_db": 1.25}}
    assert datasheet.least_rejection(runs) == (1.25, 1e6, "tt", 0.38)


def test_asleep_run(config):
    run = corner_run(CORNERS / "runs", "asleep")
    assert run["inputs"] == {"low": 0.30, "high": 0.38}
    rows = datasheet.asleep_rows({"tt": run}, config[0])
    assert [row["vin"] for row in rows] == [0.30, 0.38]
    low, high = rows
    assert (low["held_mv"], low["hn_10us"], low["hn_100us"], low["hn_1ms"]) == (300, 9, 10, 12)
    assert (high["held_mv"], high["hn_10us"], high["hn_100us"], high["hn_1ms"]) == \
        (380, 8.5, 9, 9.5)
    assert (low["vout_10us"], high["vout_10us"], low["vout_1ms"], low["vdd_mv"]) == \
        (480, 470, 500, 500)


def test_power_down_text(config):
    run = corner_run(CORNERS / "runs", "asleep")
    data = {"corner_runs": {"asleep": {"tt": run}}, "corners": config[0], "sleep": "",
            "sources": {"asleep": "the circuit"}, "corners_run": "``make corners``",
            "corners_path": CORNERS / "runs"}
    text = "\n".join(datasheet.power_down_section(data))
    assert "within 0 mV of it 100 us later" in text
    assert "steps by +8.5 to +9 mV" in text
    assert "moved by +9.5 to +12 mV at tt (27 C)" in text


def test_step_rows_pick_the_worst_input():
    printed = datasheet.read_printed(CORNERS / "supply_step_post.log",
                                     ["first_step_mv"] + [
                                         f"{direction}_{kind}_{name}_{unit}"
                                         for direction in ("up", "down")
                                         for kind, unit in (("peak", "mv"), ("shift", "mv"),
                                                            ("settle", "us"), ("hn_shift", "mv"))
                                         for name in ("low", "mid", "high")],
                                     "case")
    inputs = {"low": 0.30, "mid": 0.34, "high": 0.38}
    up, down = datasheet.step_rows({"tt": {"figures": printed, "inputs": inputs}})
    assert (up["direction"], down["direction"]) == ("up", "down")
    assert (up["peak_mv"], up["shift_mv"], up["settle_us"], up["hn_shift_mv"]) == \
        (-16, 1.3, 21, 0.95)
    assert (down["peak_mv"], down["shift_mv"], down["settle_us"], down["hn_shift_mv"]) == \
        (-15.8, -1.3, 22, -0.93)


def copy_runs(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CORNERS / "runs", runs)
    return runs, runs / "tt" / "spec" / "psrr" / "tt"


@pytest.mark.parametrize("variant, target, words", [
    ("psrr_garbled.log", "post.log", "worst_db = 2.0.1 does not parse"),
    ("psrr_no_line.log", "post.log", "worst_mid_hz is printed 0 times"),
    ("psrr_other_run.log", "post.log", "rejection_1khz_mid_db = 26, its data gives 24"),
    ("psrr_other_deck.sp", "run.sp", "not run from .*psrr.sp"),
    ("psrr_other_circuit.sp", "run.sp", "another circuit: its abide_hold differs"),
])
def test_stale_or_garbled_corner_run_fails(tmp_path, variant, target, words):
    runs, folder = copy_runs(tmp_path)
    shutil.copy(CORNERS / "variants" / variant, folder / target)
    with pytest.raises(DatasheetError, match=words):
        corner_run(runs, "psrr")


@pytest.mark.parametrize("name", ["post.log", "psrr.dat", "run.sp"])
def test_corner_run_without_a_file_fails(tmp_path, name):
    runs, folder = copy_runs(tmp_path)
    (folder / name).unlink()
    with pytest.raises(DatasheetError, match="no such file"):
        corner_run(runs, "psrr")


def test_missing_corner_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no psrr run at tt"):
        corner_run(tmp_path, "psrr")


def test_corner_run_of_another_circuit_fails(tmp_path):
    runs, _ = copy_runs(tmp_path)
    datasheet.same_circuit(CORNERS / "signoff", runs / "tt", "the corner run")
    shutil.copy(CORNERS / "variants" / "ota_other.spice", runs / "tt" / "netlists" / "ota.spice")
    with pytest.raises(DatasheetError, match="another circuit"):
        datasheet.same_circuit(CORNERS / "signoff", runs / "tt", "the corner run")


def test_run_netlists_in_words():
    folder = CORNERS / "runs" / "tt" / "spec"
    assert datasheet.netlist_words([folder / "psrr" / "tt"], "psrr") == \
        "the OTA extracted from its layout and the sampler's schematic"
    assert datasheet.netlist_words([folder / "asleep" / "tt"], "asleep") == \
        "the OTA extracted from its layout, the sampler's schematic and the sequencer's RTL"
    with pytest.raises(DatasheetError, match="some runs of both"):
        datasheet.netlist_words([folder / "psrr" / "tt", folder / "asleep" / "tt"], "both")


# model wake-up after a sleep

MODEL_SLEEP = CASES / "model_sleep"


def sleep_wakes(log):
    printed = datasheet.read_printed(MODEL_SLEEP / log, datasheet.sleep_names(), "case")
    return datasheet.sleep_wakes(MODEL_SLEEP, printed)


def test_sleep_wakes():
    wakes = sleep_wakes("command.log")
    assert list(wakes) == [10, 100]
    assert wakes[10]["circuit_us"] == pytest.approx(59.625)
    assert wakes[10]["model_us"] == pytest.approx(64.625)
    assert wakes[10]["error_pct"] == pytest.approx(8.386, abs=1e-3)
    assert wakes[100]["circuit_us"] == pytest.approx(69.5)
    assert wakes[100]["error_pct"] == pytest.approx(-7.014, abs=1e-3)


@pytest.mark.parametrize("log, words", [
    ("command_garbled.log", "69.5.1 does not parse"),
    ("command_no_line.log", "model_wake_after_10us_us is printed 0 times"),
    ("command_other_run.log", "model_wake_after_100us_us reads 64.62, the bench printed 59.62"),
    ("missing.log", "no such file"),
])
def test_garbled_sleep_wakes_fail(log, words):
    with pytest.raises(DatasheetError, match=words):
        sleep_wakes(log)


def test_sleep_wake_without_data_fails(tmp_path):
    for path in MODEL_SLEEP.iterdir():
        if path.name != "model_sleep_100us_0.34.dat":
            shutil.copy(path, tmp_path)
    printed = datasheet.read_printed(tmp_path / "command.log", datasheet.sleep_names(), "case")
    with pytest.raises(DatasheetError, match="model_sleep_100us_0.34.dat: no such file"):
        datasheet.sleep_wakes(tmp_path, printed)
