"""Tests of the trim bench's search, its reading of a conversion and its decks."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_figures import garble, logic, pwl, time_grid, write_waves

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from figures import FigureError  # noqa: E402

US = 1e-6
LOG_27 = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


# a DAC on the bench, no circuit

def linear_dac(offset, step):
    """vout - vin in mV: trim[5] low raises vout by magnitude steps, high lowers it."""
    def convert(sign, magnitude):
        return offset + (-1 if sign else 1) * magnitude * step
    return convert


def weighted_dac(offset, step, weights):
    """As linear_dac, with each magnitude bit worth weights[bit] steps."""
    def convert(sign, magnitude):
        size = sum(weights[bit] for bit in range(5) if magnitude >> bit & 1)
        return offset + (-1 if sign else 1) * size * step
    return convert


def recorded(convert):
    calls = []

    def wrapper(sign, magnitude):
        calls.append((sign, magnitude))
        return convert(sign, magnitude)
    return wrapper, calls


# search: known answers

def test_positive_offset_gives_negative_code():
    convert, calls = recorded(linear_dac(7.3, 0.9))
    sign, magnitude, untrimmed = trim.search(convert)
    assert (sign, magnitude, untrimmed) == (1, 8, 7.3)
    assert trim.signed_code(sign, magnitude) == -8
    assert calls == [(0, 0), (1, 16), (1, 8), (1, 12), (1, 10), (1, 9)]


def test_negative_offset_gives_the_mirror_code():
    sign, magnitude, untrimmed = trim.search(linear_dac(-7.3, 0.9))
    assert (sign, magnitude, untrimmed) == (0, 8, -7.3)
    assert trim.signed_code(sign, magnitude) == 8


def test_half_the_step_doubles_the_code():
    assert trim.search(linear_dac(7.3, 0.45))[:2] == (1, 16)


def test_offset_below_one_step_gives_minus_zero():
    # above zero by less than a step: the sign bit is set and no magnitude bit is kept
    sign, magnitude, _ = trim.search(linear_dac(0.2, 0.9))
    assert (sign, magnitude) == (1, 0)
    assert trim.signed_code(sign, magnitude) == 0
    assert trim.pins(sign, magnitude) == {"trim5": 1, "trim4": 0, "trim3": 0, "trim2": 0,
                                          "trim1": 0, "trim0": 0}


def test_negative_offset_below_one_step_gives_plus_zero():
    assert trim.search(linear_dac(-0.2, 0.9))[:2] == (0, 0)


@pytest.mark.parametrize("offset, sign", [(40.0, 1), (-40.0, 0)])
def test_offset_beyond_the_range_ends_at_the_end_code(offset, sign):
    convert, calls = recorded(linear_dac(offset, 0.9))
    assert trim.search(convert)[:2] == (sign, 31)
    assert len(calls) == 6


def test_non_monotonic_dac_keeps_to_the_rule():
    # Bit 4 is worth 14 steps, less than bits 3 to 0 together (15). With 14.9 steps of offset
    # the rule keeps bit 4 and no other, although 15 would land closer.
    dac = weighted_dac(14.9 * 0.9, 0.9, {4: 14, 3: 8, 2: 4, 1: 2, 0: 1})
    convert, calls = recorded(dac)
    sign, magnitude, _ = trim.search(convert)
    assert (sign, magnitude) == (1, 16)
    assert calls == [(0, 0), (1, 16), (1, 24), (1, 20), (1, 18), (1, 17)]
    assert dac(sign, magnitude) == pytest.approx(0.9 * 0.9)
    assert abs(dac(1, 15)) < abs(dac(sign, magnitude))


def test_non_monotonic_dac_with_a_negative_offset():
    weights = {4: 14, 3: 8, 2: 4, 1: 2, 0: 1}
    assert trim.search(weighted_dac(-14.9 * 0.9, 0.9, weights))[:2] == (0, 16)
    assert trim.search(weighted_dac(-15.5 * 0.9, 0.9, weights))[:2] == (0, 16 + 1)


def test_pins_of_a_code():
    assert trim.pins(1, 8) == {"trim5": 1, "trim4": 0, "trim3": 1, "trim2": 0, "trim1": 0, "trim0": 0}
    assert trim.pins(0, 19) == {"trim5": 0, "trim4": 1, "trim3": 0, "trim2": 0, "trim1": 1, "trim0": 1}


@pytest.mark.parametrize("first, second, expected", [
    (1.0, -3.0, -3.0), (-3.0, 1.0, -3.0), (3.0, -1.0, 3.0), (-1.0, 3.0, 3.0), (2.0, -2.0, 2.0)])
def test_worse_of_two_errors_keeps_its_sign(first, second, expected):
    assert trim.worse(first, second) == expected


# reading a conversion

def conversion_waves(path, setting, error=2.7e-3, pins=None, stop=340 * US):
    """A conversion as the bench writes it: en at 45 us, track falls at 125 us, hold rises at 135 us.

    vout tracks vin until hold, sits 1 mV off at the start of hold and reaches vin + error at the
    read time (335 us), then moves on, so a read at another time gives another answer.
    """
    vin, drop = setting.vin, setting.drop
    t = time_grid(stop, 0.5 * US, 44.95 * US, 45.05 * US, 124.95 * US, 125.05 * US, 134.95 * US,
                  135.05 * US, 140 * US, 141 * US, 335 * US)
    high = setting.vdd_dig
    levels = pins or trim.pins(setting.sign, setting.magnitude)
    vectors = {
        "v(vout)": pwl(t, (0, setting.vdd), (45 * US, setting.vdd), (80 * US, vin), (135 * US, vin),
                   (140 * US, vin + 1e-3), (335 * US, vin + error), (340 * US, vin + 2 * error)),
        "v(vs)": pwl(t, (0, vin), (140 * US, vin), (141 * US, (1 - drop) * vin), (340 * US, (1 - drop) * vin)),
        "v(en)": logic(t, 45 * US, high=high),
        "v(track)": logic(t, 45 * US, 125 * US, high=high),
        "v(hold)": logic(t, 135 * US, high=high),
        "v(vdd)": np.full_like(t, setting.vdd),
        "v(vdig)": np.full_like(t, setting.vdd_dig),
    }
    vectors |= {name: np.full_like(t, bit * high) for name, bit in levels.items()}
    keep = t <= stop
    write_waves(path, "time", t[keep], {name: values[keep] for name, values in vectors.items()},
                digits=10)
    return path


SEARCH = trim.Setting(1, 8, 0.34, 0.0, 0.5, 1.2, 27.0)
READ = trim.Setting(0, 19, 0.30, 0.2, 0.525, 1.32, 70.0)
LOG_70 = "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"


def test_reads_the_error_at_the_hold_bench_time(tmp_path):
    path = conversion_waves(tmp_path / "c.dat", SEARCH, error=2.7e-3)
    assert trim.read_conversion(path, LOG_27, SEARCH) == pytest.approx(2.7, abs=1e-4)


def test_reads_against_the_sampled_input_not_the_stepped_one(tmp_path):
    path = conversion_waves(tmp_path / "c.dat", READ, error=-1.9e-3)
    assert trim.read_conversion(path, LOG_70 * 2, READ) == pytest.approx(-1.9, abs=1e-4)


def test_refuses_a_missing_waveform(tmp_path):
    with pytest.raises(FigureError, match="no such file"):
        trim.read_conversion(tmp_path / "none.dat", LOG_27, SEARCH)


def test_refuses_a_garbled_waveform(tmp_path):
    path = conversion_waves(tmp_path / "c.dat", SEARCH)
    garble(path, 1, "0.3x")
    with pytest.raises(FigureError, match="does not parse"):
        trim.read_conversion(path, LOG_27, SEARCH)


def test_refuses_a_run_that_ends_before_the_read(tmp_path):
    path = conversion_waves(tmp_path / "c.dat", SEARCH, stop=300 * US)
    with pytest.raises(FigureError, match="outside the run"):
        trim.read_conversion(path, LOG_27, SEARCH)


def test_refuses_a_trim_pin_that_is_not_the_code(tmp_path):
    wrong = trim.pins(SEARCH.sign, SEARCH.magnitude) | {"trim3": 0}
    path = conversion_waves(tmp_path / "c.dat", SEARCH, pins=wrong)
    with pytest.raises(FigureError, match="trim3"):
        trim.read_conversion(path, LOG_27, SEARCH)


def test_refuses_a_missing_trim_pin(tmp_path):
    levels = trim.pins(SEARCH.sign, SEARCH.magnitude)
    del levels["trim0"]
    path = conversion_waves(tmp_path / "c.dat", SEARCH, pins=levels)
    with pytest.raises(FigureError, match="trim0"):
        trim.read_conversion(path, LOG_27, SEARCH)


@pytest.mark.parametrize("field, value", [("vdd", 0.475), ("vdd_dig", 1.08), ("vin", 0.38), ("drop", 0.2)])
def test_refuses_a_run_at_another_setting(tmp_path, field, value):
    path = conversion_waves(tmp_path / "c.dat", SEARCH._replace(**{field: value}))
    with pytest.raises(FigureError, match="not held|expected"):
        trim.read_conversion(path, LOG_27, SEARCH)


@pytest.mark.parametrize("log", [LOG_70, "", LOG_27 + LOG_70, "Doing analysis at TEMP = hot and TNOM\n"])
def test_refuses_a_run_at_another_or_no_temperature(tmp_path, log):
    path = conversion_waves(tmp_path / "c.dat", SEARCH)
    with pytest.raises(FigureError, match="temperature|expected"):
        trim.read_conversion(path, log, SEARCH)


# decks

HOLD = (ROOT / "benches" / "hold.sp").read_text()


def test_deck_is_the_hold_bench_at_the_setting():
    deck = trim.conversion_deck(HOLD, "read_low", READ)
    lines = deck.splitlines()
    assert lines[1:3] == [".include header.spice", ".include cells.spice"]
    assert ".include conversion.inc" in lines
    assert [line for line in lines if line.startswith(".tran")] == \
        [line for line in HOLD.splitlines() if line.startswith(".tran")]
    assert "Vs vs 0 PWL(0 {vin} 140u {vin} 141u {(1-drop)*vin})" in lines
    assert ".param vdd=0.525 vdd_dig=1.32" in lines
    assert ".param vin=0.3 drop=0.2" in lines
    assert ".param trim5=0 trim4=1 trim3=0 trim2=0 trim1=1 trim0=1" in lines
    assert "option temp=70" in lines
    assert lines.count(".control") == 1 and lines.count(".endc") == 1
    assert lines.index("option temp=70") < lines.index("run")
    assert "wrdata read_low.dat" in deck
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_deck_without_the_step_at_the_search():
    deck = trim.conversion_deck(HOLD, "search_1", SEARCH)
    assert ".param vin=0.34 drop=0" in deck.splitlines()
    assert "option temp=27" in deck.splitlines()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("{0.8*vin}", "{0.9*vin}"),
    lambda text: text.replace(".endc", ".endc\n.control\nrun\n.endc"),
    lambda text: text.replace(".control\n", ""),
])
def test_deck_refuses_a_hold_bench_of_another_form(change):
    with pytest.raises(FigureError):
        trim.conversion_deck(change(HOLD), "c", SEARCH)


# runs

CASES = ROOT / "tests" / "cases" / "trim"


def test_a_clean_conversion_log_passes():
    log = (CASES / "search.log").read_text()
    assert trim.faults(log) == []
    assert trim.run_temperature(log) == 27.0


def test_a_second_run_of_the_sequencer_image_fails():
    # one ngspice process that ran Icarus once: the logic stays dead, with only warnings
    found = trim.faults((CASES / "sequencer_reused.log").read_text())
    assert len(found) == 4
    assert "already run" in found[0] and "mismatched" in found[-1]


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    deck = "failing deck\nV1 a 0 1\nR1 a 0 1k\n.op\n.control\nrun\nwrdata x.dat v(nothing)\n.endc\n.end\n"
    with pytest.raises(FigureError, match="failed"):
        trim.simulate(tmp_path, "bad", deck)
    assert (tmp_path / "bad.log").is_file()


def test_bench_fails_without_its_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_DIR" in result.stderr
