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


def test_wake_time_names_its_final_value(config):
    # The cycle bench's final value is vout 200 us after en; the other rows keep their text.
    rows = config[1]
    assert rows["settle"]["about"] == \
        "enable to settled output; the final value is vout 200 us after en rises"
    assert rows["leak_fast"]["about"] == "droop over 1 ms at the fast corner alone"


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


# make mc summary with its trim tables

TRIM = CASES / "trim"
SUMMARY = TRIM / "mc" / "summary.md"


def test_mc_summary_tables():
    untrimmed = datasheet.read_mc_summary(SUMMARY)
    assert [(row["corner"], row["vin"], row["count"], row["mean"], row["sigma"], row["bound"])
            for row in untrimmed] == [("tt", 0.3, 3, 3.0, 4.583, 16.748),
                                      ("tt", 0.38, 3, 2.667, 4.933, 17.465)]
    rows, codes = datasheet.read_mc_trim(SUMMARY)
    assert [(row["figure"], row["label"], row["count"], row["mean"], row["sigma"], row["bound"])
            for row in rows] == [("error_low_mv", "0.30 V", 3, 0.333, 1.258, 4.108),
                                 ("error_high_mv", "0.38 V", 3, -0.25, 1.561, 4.934),
                                 ("error_mv", "worse of the two", 3, -0.667, 1.528, 5.249)]
    assert codes == {"tt": (3, 27)}


def edited_summary(tmp_path, old, new):
    return edited(tmp_path, SUMMARY, old, new)


@pytest.mark.parametrize("old, new, words", [
    ("| tt | 0.38 V | 3 | -0.250 |", "| tt | 0.38 V | 3 | -0.2.50 |", "does not parse"),
    ("| tt | 0.38 V |", "| tt | 0.38 |", "does not parse"),
    ("| tt | 3 | 27 |", "| tt | 3 | 27.5 |", "does not parse"),
    ("| tt | worse of the two | 3 | -0.667 | 1.528 | 5.249 |\n", "",
     "trimmed figures at tt are error_high_mv, error_low_mv"),
    ("| tt | 3 | 27 |", "| tt | 4 | 27 |", "tt has trimmed samples \\[3\\] and codes of 4"),
    ("| tt | 3 | 27 |", "| tt | 3 | 27 |\n| slow | 3 | 20 |", "trim codes at slow without"),
    ("| Corner | Samples | Largest abs(code) |", "| Corner | Samples | Largest code |",
     "a table headed .* is not read here"),
    ("| Corner | Samples | Largest abs(code) |\n|---|---|---|\n", "", "is not read here"),
])
def test_garbled_trim_summary_fails(tmp_path, old, new, words):
    path = edited_summary(tmp_path, old, new)
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_mc_trim(path)


def test_untrimmed_and_trimmed_tables_are_read_apart(tmp_path):
    # a garbled trim line leaves the untrimmed table readable, and the other way round
    path = edited_summary(tmp_path, "| tt | 0.30 V | 3 | 0.333 |", "| tt | 0.30 V | 3 | O.333 |")
    assert len(datasheet.read_mc_summary(path)) == 2
    with pytest.raises(DatasheetError, match="O.333"):
        datasheet.read_mc_trim(path)
    path = edited_summary(tmp_path, "| tt | 0.38 | 3 | 2.667 |", "| tt | 0.38 | 3 | 2.66x |")
    assert len(datasheet.read_mc_trim(path)[0]) == 3
    with pytest.raises(DatasheetError, match="2.66x"):
        datasheet.read_mc_summary(path)


def test_summary_without_trim_tables_fails(tmp_path):
    text = SUMMARY.read_text()
    path = tmp_path / "summary.md"
    path.write_text(text[:text.index("\nHeld error at the code")])
    assert len(datasheet.read_mc_summary(path)) == 2
    with pytest.raises(DatasheetError, match="no table of the trimmed held error"):
        datasheet.read_mc_trim(path)
    path.write_text(text.replace("|---|---|---|\n| tt | 3 | 27 |", "| tt | 3 | 27 |"))
    with pytest.raises(DatasheetError, match="has no separator line"):
        datasheet.read_mc_trim(path)


# offset trim

@pytest.fixture
def trim_config():
    return datasheet.read_config(TRIM / "abide_hold.toml", root=TRIM)


def trim_sweeps(folder=TRIM / "ota"):
    corners = datasheet.read_config(TRIM / "ota.toml", root=TRIM)[0]
    return datasheet.trim_sweeps({"path": folder / "report.json"}, corners,
                                 config=TRIM / "ota.toml", root=TRIM)


def test_trim_sweeps():
    found = trim_sweeps()
    tt, slow, fast = (found["sweeps"][corner] for corner in ("tt", "slow", "fast"))
    assert (tt["step_min_mv"], tt["step_max_mv"], tt["range_down_mv"], tt["range_up_mv"]) == \
        (0.95, 1.25, 31, 31.25)
    assert tt["step_mean_mv"] == pytest.approx(62.25 / 62, abs=1e-5)
    assert (tt["zero_sign_step_mv"], tt["code0_offset_mv"]) == (0.05, 0.5)
    assert (slow["step_min_mv"], slow["step_max_mv"], slow["code0_offset_mv"]) == (0.8, 0.8, -0.3)

    # the largest step of fast is at the negative end, so the range down is the longer one
    assert (fast["step_min_mv"], fast["step_max_mv"], fast["range_down_mv"],
            fast["range_up_mv"]) == (1.2, 1.5, 37.5, 37.2)
    judged = {figure: (row["name"], corners) for figure, (row, corners) in found["judged"].items()}
    assert judged == {"step_min_mv": ("trim_monotonic", ["tt", "slow", "fast"]),
                      "step_max_mv": ("trim_step", ["tt"]),
                      "range_down_mv": ("trim_range_down", ["tt", "slow", "fast"]),
                      "range_up_mv": ("trim_range_up", ["tt", "slow", "fast"])}


@pytest.mark.parametrize("path, old, new, words", [
    ("spec/trim_sweep/fast/post.log", "range_down_mv = 37.5", "range_down_mv = 37.2",
     "range_down_mv = 37.2, its data gives 37.5"),
    ("spec/trim_sweep/slow/post.log", "step_min_mv = 0.8\n", "", "step_min_mv is printed 0 times"),
    ("spec/values.csv", "trim_range_up,fast,37.2", "trim_range_up,fast,37.5",
     "trim_range_up at fast is 37.5, its run printed range_up_mv = 37.2"),
    ("spec/trim_sweep/tt/trim_sweep.dat", " 5.0000000000e-01  1.0000000000e+00  3.1000000000e+01",
     " 5.0000000000e-01  1.0000000000e+00  3.0000000000e+01", "magnitude 30 twice"),
])
def test_garbled_trim_sweep_fails(tmp_path, path, old, new, words):
    folder = tmp_path / "ota"
    shutil.copytree(TRIM / "ota", folder)
    text = (folder / path).read_text()
    assert old in text
    (folder / path).write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=words):
        trim_sweeps(folder)


def test_signoff_trim_rows(trim_config):
    corners, rows = trim_config
    values = datasheet.read_values(TRIM / "values.csv", corners)
    found = datasheet.signoff_trim(rows, values, corners)
    held = [(entry["row"]["name"], entry["corner"], entry["count"], entry["mean"], entry["sigma"],
             entry["bound"]) for entry in found["held"]]
    assert held == [("trimmed_held_error_typ", "tt", 30, 0.5, 1.0, 3.5),
                    ("trimmed_held_error_corners", "slow", 30, -0.5, 2.0, 6.5),
                    ("trimmed_held_error_corners", "fast", 30, 1.5, 11 / 6, 7.0)]
    assert found["codes"]["corners"] == {"tt": (3, 21), "slow": (3, 25), "fast": (3, 26)}
    assert found["power"]["corners"] == {"tt": 2.5, "slow": 2.25, "fast": 3.125}


def test_signoff_trim_without_statistics_fails(trim_config, tmp_path):
    corners, rows = trim_config
    path = edited(tmp_path, TRIM / "values.csv", '"trimmed_held_error_corners","fast, 3sigma of 30 '
                  'samples",7,mV', "trimmed_held_error_corners,fast sample 1,7,mV")
    with pytest.raises(DatasheetError, match="trimmed_held_error_corners at fast: expected mean"):
        datasheet.signoff_trim(rows, datasheet.read_values(path, corners), corners)
    values = datasheet.read_values(TRIM / "values.csv", corners)
    del values["trim_dac_power"]
    with pytest.raises(DatasheetError, match="no power of the trim DAC"):
        datasheet.signoff_trim(rows, values, corners)


def trim_mismatch(runs=TRIM / "mc", signoff=TRIM / "signoff"):
    corners = datasheet.read_config(TRIM / "abide_hold.toml", root=TRIM)[0]
    _, untrimmed = datasheet.mismatch(runs, signoff)
    return untrimmed, datasheet.trim_mismatch(runs, signoff, corners, untrimmed)


def test_trimmed_beside_untrimmed():
    untrimmed, (table, codes, samples) = trim_mismatch()
    assert codes == {"tt": (3, 27)}
    rows = {row["label"]: row for row in table}
    assert list(rows) == ["0.30 V", "0.38 V", "worse of the two"]
    assert rows["0.30 V"]["trimmed"]["mean"] == pytest.approx(1 / 3)
    assert rows["0.38 V"]["trimmed"]["mean"] == pytest.approx(-0.25)
    assert rows["0.38 V"]["untrimmed"]["mean"] == pytest.approx(8 / 3)

    # worse of the two on each sample: untrimmed 5, -3, 7 and trimmed 1, -1, -2
    worse = rows["worse of the two"]
    assert worse["untrimmed"]["mean"] == pytest.approx(3)
    assert worse["untrimmed"]["sigma"] == pytest.approx(np.std([5, -3, 7], ddof=1))
    assert worse["trimmed"]["mean"] == pytest.approx(-2 / 3)
    assert worse["trimmed"]["bound"] == pytest.approx(2 / 3 + 3 * np.std([1, -1, -2], ddof=1))
    assert samples["tt"]["code"] == [0, 12, -27]
    assert samples["tt"]["sign"] == [1, 0, 1]

    before, after = datasheet.trim_reads(untrimmed, samples)
    assert list(before) == pytest.approx([4, -2, 7, 5, -3, 6])
    assert list(after) == pytest.approx([0.5, -1, 1.5, 1, 0.25, -2])


def copy_mc(tmp_path):
    shutil.copytree(TRIM / "mc", tmp_path / "mc")
    shutil.copytree(TRIM / "signoff", tmp_path / "signoff")
    return tmp_path / "mc", tmp_path / "mc" / "trim" / "tt" / "spec" / "trim"


@pytest.mark.parametrize("change, words", [
    (lambda runs, trim: shutil.rmtree(trim / "tt_sample_2"), "1 of 3 samples are missing"),
    (lambda runs, trim: (trim / "tt_sample_3" / "read_high.dat").unlink(),
     "read_high.dat: no such file"),
    (lambda runs, trim: (trim / "tt_sample_2" / "read_low.log").write_text(
        "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"), "run at 70 C, expected 27 C"),
    (lambda runs, trim: (trim / "tt_sample_2" / "header.spice").write_text(".option seed=7\n"),
     "its seed is not that of trim sample 2"),
    (lambda runs, trim: (runs / "trim" / "tt" / "netlists" / "ota.spice").write_text("* other\n"),
     "another circuit"),
    (lambda runs, trim: (trim / "tt_sample_1" / "read_low.sp").write_text("* other read\n"),
     "make mc ran another trim bench"),
])
def test_missing_or_stale_trim_sample_fails(tmp_path, change, words):
    runs, trim = copy_mc(tmp_path)
    change(runs, trim)
    with pytest.raises(DatasheetError, match=words):
        trim_mismatch(runs, tmp_path / "signoff")


@pytest.mark.parametrize("old, new, words", [
    ("error_high_mv = 0.25\n", "error_high_mv = 0.5\n",
     "the held error reads 0.25 mV, command.log printed error_high_mv = 0.5"),
    ("code = 12\n", "code = -12\n", "code -12 is not sign 0 and magnitude 12"),
    ("error_mv = -1\n", "error_mv = 0.25\n", "the worse of its reads is -1"),
])
def test_trim_sample_against_its_data_fails(tmp_path, old, new, words):
    runs, trim = copy_mc(tmp_path)
    log = trim / "tt_sample_2" / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=words):
        trim_mismatch(runs, tmp_path / "signoff")


def test_summary_against_trim_runs_fails(tmp_path):
    runs, _ = copy_mc(tmp_path)
    summary = runs / "summary.md"
    summary.write_text(summary.read_text().replace("| tt | 3 | 27 |", "| tt | 3 | 21 |"))
    with pytest.raises(DatasheetError, match="largest abs\\(code\\) at tt is 21, the runs give 27"):
        trim_mismatch(runs, tmp_path / "signoff")
    summary.write_text(summary.read_text().replace("| tt | 3 | 21 |", "| tt | 3 | 27 |").replace(
        "| -0.250 | 1.561 |", "| -0.250 | 1.651 |"))
    with pytest.raises(DatasheetError, match="trimmed sigma of error_high_mv at tt is 1.651"):
        trim_mismatch(runs, tmp_path / "signoff")


def trim_data(trim_config):
    corners, rows = trim_config
    untrimmed, (table, codes, samples) = trim_mismatch()
    return {
        "corners": corners, "trim_sweep": trim_sweeps(), "trim_table": table, "trim_codes": codes,
        "signoff_trim": datasheet.signoff_trim(
            rows, datasheet.read_values(TRIM / "values.csv", corners), corners),
        "sources": {"trim_sweep": "the OTA", "trim": "the circuit", "trim_mc": "the macro"},
        "images": {"trim": "datasheet_trim.png"}, "mc_path": TRIM / "mc",
    }


def test_trim_section(trim_config):
    text = "\n".join(datasheet.trim_section(trim_data(trim_config)))
    assert text.startswith("Offset trim\n-----------")
    assert "   * - trim[5]\n     - sign\n     - low steers the DAC's current into nd, which " \
           "raises vout" in text
    assert "   * - trim[0]\n     - 1 step\n" in text
    assert "at tt it puts vout 0.050 mV below code +0" in text

    # step table: mean, smallest, largest, down, up, offset at +0
    assert "   * - tt\n     - 1.004\n     - 0.950\n     - 1.250\n     - 31.000\n     - 31.250\n" \
           "     - 0.500" in text
    assert "   * - fast\n     - 1.205\n     - 1.200\n     - 1.500\n     - 37.500\n     - 37.200" in text
    assert "``trim_step`` holds the largest step to at most 1.2 mV at tt" in text
    assert "``trim_monotonic`` holds the smallest step to at least 0 mV," in text
    assert "2.50 nW at tt (2.25 to 3.12 nW over the corners), which ``trim_dac_power`` holds " \
           "to at most 5 nW" in text
    assert "The range up is the longer one" not in text

    # sign-off rows, then make mc beside the untrimmed
    assert "   * - ``trimmed_held_error_corners``\n     - fast\n     - 30\n     - 1.50\n     - 1.83\n" \
           "     - 7.00\n     - within 8" in text
    assert "The largest in the sign-off is 21 at tt, 25 at slow and 26 at fast." in text
    assert "   * - tt\n     - worse of the two\n     - 3\n     - 3.00\n     - 5.29\n     - 18.87\n" \
           "     - -0.67\n     - 1.53\n     - 5.25" in text
    assert "The largest code magnitude in ``make mc`` is 27 at tt." in text
    assert ".. figure:: datasheet_trim.png" in text
    assert "trim bench on the circuit, ``signoff run" in text
    assert "(trim bench), on the macro (``make mc``)" in text


def test_trim_histogram_is_small(trim_config):
    untrimmed, (_, _, samples) = trim_mismatch()
    png = datasheet.plot_trim(*datasheet.trim_reads(untrimmed, samples), "make mc")
    assert png.startswith(b"\x89PNG") and len(png) < 60_000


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


# macro layout

MACRO = CASES / "macro"


def edited(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_lef_pins_and_edges():
    lef = datasheet.read_lef(MACRO / "abide_hold.lef")
    assert lef["size"] == (20, 10)
    assert [pin["name"] for pin in lef["pins"]] == ["vss", "en", "vin"]
    rows = [(row["name"], row["direction"], row["use"], row["layer"], row["edges"],
             row["x"], row["y"]) for row in datasheet.pin_rows(lef)]
    assert rows == [
        ("vss", "inout", "ground", "Metal3", ["left", "bottom"], 0.5, 1.0),
        ("vss", "inout", "ground", "Metal3", ["right", "bottom"], 19.25, 1.0),
        ("en", "input", "signal", "Metal3", ["left"], 1.5, pytest.approx(4.8)),
        ("vin", "input", "analog", "Metal2", [], pytest.approx(7.3), 6.5),
        ("vin", "input", "analog", "Metal3", ["top"], pytest.approx(5.3), 9.625),
    ]


@pytest.mark.parametrize("old, new, words", [
    ("RECT 5.000 9.250 5.600 10.000", "RECT 5.000 8.250 5.600 9.000",
     "PIN vin has no PORT rectangle on the macro's edge"),
    ("RECT 0.000 4.500 3.000 5.100", "RECT 0.000 4.500 3.0x0 5.100",
     "RECT statement .* does not parse"),
    ("RECT 18.500 0.000 20.000 2.000", "RECT 18.500 0.000 21.000 2.000", "outside SIZE 20 BY 10"),
    ("  SIZE 20.000 BY 10.000 ;\n", "", "MACRO abide_hold has no SIZE"),
    ("ORIGIN 0.000 0.000", "ORIGIN 1.000 0.000", "not at its lower left corner"),
    ("    DIRECTION INPUT ;\n    USE SIGNAL ;", "    USE SIGNAL ;", "PIN en has no DIRECTION"),
    ("LAYER Metal2 ;", "POLYGON 7 6 7.6 6 7.6 7 ;", "POLYGON in a PORT of PIN vin"),
    ("END abide_hold\nEND LIBRARY", "", "ends inside MACRO abide_hold"),
    ("MACRO abide_hold", "MACRO abide_hold_b", "0 MACROs named abide_hold"),
])
def test_garbled_lef_fails(tmp_path, old, new, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.pin_rows(datasheet.read_lef(edited(tmp_path, MACRO / "abide_hold.lef", old, new)))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="abide_hold.lef: no such file"):
        datasheet.read_lef(tmp_path / "abide_hold.lef")


def test_macro_log():
    log = datasheet.read_macro_log(MACRO / "abide_hold.log")
    assert (log["size"], log["area"]) == ((20, 10), 200)
    rows = {row["layer"]: row for row in log["densities"]}
    assert list(rows) == list(datasheet.DENSITY_LAYERS)
    assert rows["Activ"] == {"layer": "Activ", "drawn": 10.8, "marked": 27.1, "least": 35,
                             "most": 55}
    assert (rows["GatPoly"]["least"], rows["GatPoly"]["most"]) == (15, None)
    assert (rows["Metal3"]["drawn"], rows["Metal3"]["marked"]) == (40.2, 12.5)


@pytest.mark.parametrize("old, new, words", [
    ("density Metal3     drawn  40.2 %, no-fill  12.5 %, global 35 to 60 %\n", "",
     "no density line of Metal3"),
    ("drawn   6.7 %", "drawn   6.x %", "Metal4 .* does not parse"),
    ("global at least 15 %", "global at least", "GatPoly .* does not parse"),
    ("no-fill  27.1 %", "no-fill 127.1 %", "outside 0 to 100"),
    ("limit 20 um      met", "limit 20 um      FAILED", "failed a rule"),
    ("cell abide_hold 20.00", "cell ota 20.00", "the log is of cell ota"),
    ("cell abide_hold 20.00 x 10.00 um, 200 um2", "", "0 cell lines"),
    ("density TopMetal2", "density TopMetal1", "a second density line of TopMetal1"),
])
def test_garbled_macro_log_fails(tmp_path, old, new, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_macro_log(edited(tmp_path, MACRO / "abide_hold.log", old, new))


def test_missing_macro_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="abide_hold.log: no such file"):
        datasheet.read_macro_log(tmp_path / "abide_hold.log")


def macro_report(area=200.0):
    return {"name": "macro", "path": MACRO / "run" / "report.json",
            "figures": {"abide_hold.area_um2": area}}


def test_macro_size_is_checked_three_ways(tmp_path):
    lef = datasheet.read_lef(MACRO / "abide_hold.lef")
    log = datasheet.read_macro_log(MACRO / "abide_hold.log")
    assert datasheet.macro_size(lef, macro_report(), log) == (20, 10, 200)
    with pytest.raises(DatasheetError, match="records 210.00 um2"):
        datasheet.macro_size(lef, macro_report(210), log)
    with pytest.raises(DatasheetError, match="no figure abide_hold.area_um2"):
        datasheet.macro_size(lef, {**macro_report(), "figures": {}}, log)

    # a log of another build, one side 10 nm longer
    other = datasheet.read_macro_log(edited(tmp_path, MACRO / "abide_hold.log",
                                            "20.00 x 10.00 um, 200", "20.00 x 10.01 um, 200"))
    with pytest.raises(DatasheetError, match="is of another build"):
        datasheet.macro_size(lef, macro_report(), other)


def test_lef_must_be_the_one_the_run_checked(tmp_path):
    lef = MACRO / "abide_hold.lef"
    digest = hashlib.sha256(lef.read_bytes()).hexdigest()
    report = {**macro_report(), "inputs": {"build/layout/abide_hold.lef": digest}}
    datasheet.checked_file(report, lef, "LEF")
    changed = edited(tmp_path, lef, "RECT 0.000 4.500", "RECT 0.000 4.600")
    with pytest.raises(DatasheetError, match="is not the LEF that .* checked"):
        datasheet.checked_file(report, changed, "LEF")
    with pytest.raises(DatasheetError, match="lists no abide_hold.lef"):
        datasheet.checked_file({**report, "inputs": {"build/layout/abide_hold.gds": digest}},
                               lef, "LEF")


def test_hold_node_couplings_largest_first():
    found = datasheet.net_couplings(MACRO / "abide_hold.spice")
    assert [net for net, _ in found] == ["xota_xin_vg2", "vss", "vin", "vdd"]
    assert [farads * 1e15 for _, farads in found] == pytest.approx([4, 3, 1.25, 0.75])
    assert datasheet.net_couplings(MACRO / "abide_hold.spice", "vout") == \
        [("vss", pytest.approx(9e-15))]


@pytest.mark.parametrize("old, new, words", [
    ("C4 hn vss 0.5f", "C4 hn vss 0.5q", "no value"),
    ("C0 hn vss 2.5f", "C0 hn 2.5f", "a capacitor needs two nets"),
    (".ends", ".ends\n.subckt other a b\n.ends", "2 subcircuits"),
])
def test_garbled_netlist_fails(tmp_path, old, new, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.net_couplings(edited(tmp_path, MACRO / "abide_hold.spice", old, new))


def test_netlist_without_the_net_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no net hm"):
        datasheet.net_couplings(MACRO / "abide_hold.spice", "hm")
    with pytest.raises(DatasheetError, match="abide_hold.spice: no such file"):
        datasheet.net_couplings(tmp_path / "abide_hold.spice")


def test_worst_of_the_inputs_at_each_corner(config):
    corners = config[0]
    found = datasheet.spec_rows("layout.toml", macro_report(), corners, root=MACRO)
    assert [(row["name"], worst) for row, worst, _ in found] == [
        ("switch_resistance", {"tt": 0.5, "slow": 1.5, "fast": 0.125}),
        ("held_error", {"tt": -2.5, "slow": -3, "fast": 2}),
    ]
    assert found[0][2] == "tt, slow and fast, vin 0.30, 0.38 V"


def test_row_missing_a_corner_fails(config, tmp_path):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    lines = (MACRO / "run" / "spec" / "values.csv").read_text().splitlines(keepends=True)
    (run / "spec" / "values.csv").write_text(
        "".join(line for line in lines if not line.startswith("held_error,slow")))
    report = {**macro_report(), "path": run / "report.json"}
    with pytest.raises(DatasheetError, match="held_error has no value at slow"):
        datasheet.spec_rows("layout.toml", report, config[0], root=MACRO)
    (run / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="values.csv: no such file"):
        datasheet.spec_rows("layout.toml", report, config[0], root=MACRO)


def test_layout_checks():
    report = {"path": MACRO / "run" / "report.json", "checks": {
        "drc": {"items": [{"name": "abide_hold", "status": "pass", "text": "no violation"}]},
        "lvs": {"items": [{"name": "abide_hold", "status": "fail", "text": "2 nets differ"}]},
        "pex": {"items": [{"name": "abide_hold", "status": "pass", "text": "30 fF"}]},
        "lef": {"status": "n/a", "items": []}}}
    assert datasheet.layout_checks(report) == [
        ("DRC", "pass", "no violation"), ("LVS", "fail", "2 nets differ"), ("PEX", "pass", "30 fF")]
    with pytest.raises(DatasheetError, match="no lef check"):
        datasheet.layout_checks(report, ("drc", "lef"))


def test_layout_section(config):
    lef = datasheet.read_lef(MACRO / "abide_hold.lef")
    log = datasheet.read_macro_log(MACRO / "abide_hold.log")
    report = {**macro_report(), "verdict": "PASS"}
    checks = [("DRC", "pass", "no violation")]
    layout = {
        "macro": report, "core": {**report, "verdict": "FAIL"},
        "sampler": report, "unmarked": report, "lef": lef["path"], "log": log["path"],
        "netlist": MACRO / "abide_hold.spice", "width": 20.0, "height": 10.0, "area": 200.0,
        "pins": datasheet.pin_rows(lef),
        "couplings": datasheet.net_couplings(MACRO / "abide_hold.spice"),
        "densities": log["densities"], "leaf_areas": {"ota": 90.0, "sampler": 40.0},
        "checks": {"macro": checks, "core": checks, "sampler": checks},
        "rows": datasheet.spec_rows("layout.toml", report, config[0], root=MACRO),
        "wiring": {"marked": 600.0, "unmarked": 650.0},
        "phase_margin": {"marked": 72.0, "unmarked": 71.5},
        "pictures": {"macro": "macro_layout.png", "ota": "ota_layout.png"},
        "corners": list(config[0]),
    }
    text = "\n".join(datasheet.layout_section(layout))
    assert "hard macro abide_hold of 20 x 10 um (200 um2)" in text
    assert "ends in PASS on ``signoff/macro.toml``, FAIL on ``signoff/ota.toml`` and PASS" \
        in text
    assert "hn has 9.0 fF of wiring" in text
    assert "   * - total\n     - 9.000" in text
    assert "   * - vss\n     - inout\n     - ground\n     - Metal3\n     - left, bottom\n" \
           "     - 0.50\n     - 1.00" in text
    assert "     - Metal2\n     - inside\n" in text
    assert "below the least global density on Activ, Metal1, Metal2, Metal4, Metal5, " \
           "TopMetal1 and TopMetal2." in text
    assert "     - -3\n     - 2\n     - mV" in text
    assert "650.0 fF of wiring against 600.0 fF" in text
    assert ".. figure:: macro_layout.png" in text and ".. figure:: ota_layout.png" in text


# model's trim

def test_model_trim():
    found = datasheet.model_trim(TRIM / "model", {"TRIM_STEP_V": 0.95e-3})
    assert (found["step_mv"], found["code"]) == (pytest.approx(0.95), -3)
    assert found["sides"]["low"]["vin"] == 0.3
    assert found["sides"]["low"]["difference"] == pytest.approx(0.25)
    assert found["sides"]["high"]["difference"] == pytest.approx(-0.75)
    assert found["difference"] == pytest.approx(-0.75)

    data = {"model": {"trim": found, "folder": TRIM / "model"}, "model_run": "``make model``",
            "trim_sweep": {"sweeps": {"tt": {"step_mean_mv": 1.004}}},
            "model_trim_row": {"name": "model_trim_against_transistors", "min": -1, "max": 1,
                               "unit": "mV"}}
    text = "\n".join(datasheet.model_trim_lines(data))
    assert "codes -16, +0 and +16 (0.950 mV at tt, against a mean step of 1.004 mV" in text
    assert "-3 at tt" in text
    assert "   * - 0.38\n     - -0.250\n     - +0.500\n     - -0.750" in text
    assert "the larger difference, -0.750 mV, within 1 mV" in text


@pytest.mark.parametrize("old, new, words", [
    ("model_trim_code = -3", "model_trim_code = 3", "model_conversion_trim\\+3_0.3.dat: no such"),
    ("circuit_trimmed_error_high_mv = 0.5", "circuit_trimmed_error_high_mv = -0.5",
     "reads 0.5 mV, the bench printed circuit_trimmed_error_high_mv = -0.5"),
    ("trimmed_error_difference_mv = -0.75", "trimmed_error_difference_mv = 0.25",
     "the runs give -0.75"),
    ("model_trim_code = -3", "model_trim_code = -3.5", "is no trim code"),
    ("trim_step_mv = 0.95", "trim_step_mv = 1.9", "TRIM_STEP_V is 0.95 mV"),
])
def test_garbled_model_trim_fails(tmp_path, old, new, words):
    folder = tmp_path / "model"
    shutil.copytree(TRIM / "model", folder)
    text = (folder / "command.log").read_text()
    assert old in text
    (folder / "command.log").write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=words):
        datasheet.model_trim(folder, {"TRIM_STEP_V": 0.95e-3})
