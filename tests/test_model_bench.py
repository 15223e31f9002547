"""Measures of the model bench and the model's own equations."""

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import bench  # noqa: E402
import record  # noqa: E402
import figures  # noqa: E402
from figures import FigureError, wake_up  # noqa: E402

US = 1e-6


def write_table(path, names, columns):
    rows = [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def wake_curve(t, start, delay, slew, tau, vdd, final):
    """vdd until start + delay, a ramp at slew, then first order with tau."""
    knee = final + slew * tau
    ramp_end = start + delay + (vdd - knee) / slew
    y = np.full_like(t, vdd)
    ramp = (t > start + delay) & (t <= ramp_end)
    y[ramp] = vdd - slew * (t[ramp] - start - delay)
    tail = t > ramp_end
    y[tail] = final + (knee - final) * np.exp(-(t[tail] - ramp_end) / tau)
    return y


# descent and tail

def test_descent_reads_delay_and_slew_of_the_last_fall():
    t = np.linspace(0, 300 * US, 30001)
    # the ramp reaches past half the swing before the first-order tail (knee at 0.38 V)
    y = wake_curve(t, 10 * US, 40 * US, 20e3, 2 * US, 0.5, 0.34)
    # an early dip that returns to vdd must not count
    dip = (t > 12 * US) & (t < 30 * US)
    y[dip] = 0.42
    delay, slew = bench.descent(t, y, 10 * US, 0.5, 0.34)
    assert delay == pytest.approx(40 * US, rel=0.01)
    assert slew == pytest.approx(20e3, rel=0.01)


def test_descent_fails_when_the_output_ends_above_vdd():
    t = np.linspace(0, 100 * US, 1001)
    with pytest.raises(FigureError):
        bench.descent(t, np.full_like(t, 0.5), 0, 0.5, 0.52)


def test_tail_tau_is_the_time_constant_of_either_step_direction():
    t = np.linspace(0, 100 * US, 10001)
    for size in (-5e-3, 5e-3):
        y = 0.34 + np.where(t < 20 * US, 0.0, size * (1 - np.exp(-(t - 20 * US) / (6 * US))))
        assert bench.tail_tau(t, y, 20 * US, 100 * US) == pytest.approx(6 * US, rel=0.01)


def test_tail_tau_fails_without_a_step():
    t = np.linspace(0, 100 * US, 101)
    with pytest.raises(FigureError):
        bench.tail_tau(t, np.full_like(t, 0.34), 20 * US, 100 * US)


def test_step_time_finds_rising_and_falling_steps():
    t = np.linspace(0, 100 * US, 1001)
    up = np.where(t < 30 * US, 0.29, 0.30)
    down = np.where(t < 60 * US, 0.34, 0.335)
    assert bench.step_time(t, up, 10e-3) == pytest.approx(30 * US, abs=0.2 * US)
    assert bench.step_time(t, down, -5e-3) == pytest.approx(60 * US, abs=0.2 * US)
    with pytest.raises(FigureError):
        bench.step_time(t, down, 5e-3)


# hold node

def hold_run(path, c_hold, pedestal, droop, offset):
    """A tracking, sampling and holding run with known capacitance, pedestal, droop and offset.

    en is high from the start, as in ip_hold.sp.
    """
    t = np.linspace(0, 320 * US, 32001)
    tau = (bench.R_SOURCE + 50e3) * c_hold
    vs = np.where(t < 10 * US, 0.29, 0.30)
    vs = np.where(t < 100 * US, vs, 0.24)
    hn = np.where(t < 10 * US, 0.29, 0.30 - 0.01 * np.exp(-(t - 10 * US) / tau))
    hn = np.where(t < 80 * US, hn, 0.30 + pedestal + droop * np.clip(t - 90 * US, 0, None))
    # the node behind the source resistance carries the charging current
    vin = np.where((t >= 10 * US) & (t < 80 * US), hn + (vs - hn) * 50e3 / (bench.R_SOURCE + 50e3), vs)
    track = np.where(t < 80 * US, 1.2, 0.0)
    hold = np.where(t < 90 * US, 0.0, 1.2)
    en = np.full_like(t, 1.2)
    return write_table(path, ["time", "v(vout)", "hn", "v(vs)", "v(vin)", "v(en)", "v(track)", "v(hold)"],
                       [t, hn + offset, hn, vs, vin, en, track, hold])


def test_hold_node_reads_capacitance_pedestal_droop_and_offset(tmp_path):
    for pedestal, droop, offset in ((1.5e-3, -2.0, 0.7e-3), (-0.5e-3, 4.0, -0.3e-3)):
        got = bench.hold_node(hold_run(tmp_path / "hold.dat", 2.4e-12, pedestal, droop, offset))
        assert got["c_hold_f"] == pytest.approx(2.4e-12, rel=0.02)
        assert got["sampled_v"] == pytest.approx(0.30, abs=1e-5)
        assert got["pedestal_v"] == pytest.approx(pedestal, abs=0.02e-3)
        assert got["droop_v_per_s"] == pytest.approx(droop, rel=0.01)
        assert got["offset_v"] == pytest.approx(offset, abs=1e-6)


def test_held_error_of_a_hold_run_awake_from_the_start(tmp_path):
    # sampled at 0.30 V, read 200 us after hold rises at 90 us
    for pedestal, droop, offset in ((1.5e-3, -2.0, 0.7e-3), (-0.5e-3, 4.0, -0.3e-3)):
        path = hold_run(tmp_path / "hold.dat", 2.4e-12, pedestal, droop, offset)
        expected = (pedestal + droop * 200 * US + offset) * 1e3
        assert bench.held_error(path) == pytest.approx(expected, abs=0.01)


def test_held_error_fails_without_en(tmp_path):
    path = hold_run(tmp_path / "hold.dat", 2.4e-12, 1.5e-3, -2.0, 0.7e-3)
    lines = path.read_text().splitlines()
    column = lines[0].split().index("v(en)")
    path.write_text("\n".join(" ".join(field for i, field in enumerate(line.split()) if i != column)
                              for line in lines) + "\n")
    with pytest.raises(FigureError):
        bench.held_error(path)


def test_hold_node_fails_on_a_missing_column(tmp_path):
    t = np.linspace(0, 320 * US, 101)
    path = write_table(tmp_path / "hold.dat", ["time", "hn"], [t, t])
    with pytest.raises(FigureError):
        bench.hold_node(path)


# bias decay, follower and the second wake-up

def drain(t, start, awake, asleep, tau):
    return asleep + (awake - asleep) * np.exp(-np.clip(t - start, 0, None) / tau)


def test_bias_decay_is_the_slowest_line_in_either_order():
    t = np.linspace(0, 12 * US, 12001)
    for fast, slow in ((40e-9, 90e-9), (90e-9, 40e-9)):
        lines = {"vbn": drain(t, 2 * US, 0.167, 0.0, fast),
                 "vg1": drain(t, 2 * US, 0.195, 0.5, slow)}
        assert bench.bias_decay(t, lines, 2 * US, 12 * US) == pytest.approx(90e-9, rel=0.02)
        reversed_lines = dict(reversed(list(lines.items())))
        assert bench.bias_decay(t, reversed_lines, 2 * US, 12 * US) == pytest.approx(90e-9, rel=0.02)


def test_bias_decay_refuses_a_line_that_stays_or_still_drains():
    t = np.linspace(0, 12 * US, 12001)
    for line in (np.full_like(t, 0.5), drain(t, 2 * US, 0.2, 0.5, 4 * US)):
        with pytest.raises(FigureError):
            bench.bias_decay(t, {"vbn": drain(t, 2 * US, 0.167, 0.0, 40e-9), "vg2": line},
                             2 * US, 12 * US)
    with pytest.raises(FigureError):
        bench.bias_decay(t, {}, 2 * US, 12 * US)


def follower_run(path):
    """OTA follower waking at 10 us, a 5 mV step at 260 us, asleep at 340 us."""
    t = np.unique(np.concatenate((np.linspace(0, 350 * US, 35001),
                                  np.linspace(339 * US, 341 * US, 2001))))
    out = wake_curve(t, 10 * US, 40 * US, 20e3, 2 * US, 0.5, 0.34)
    step = t >= 260 * US
    out[step] = 0.335 + 0.005 * np.exp(-(t[step] - 260 * US) / (6 * US))
    # en falling kicks the output up, and the park switch takes it back to vdd
    asleep = t >= 340 * US
    out[asleep] = 0.5 - 0.165 * np.exp(-(t[asleep] - 340 * US) / (0.3 * US))
    en = np.where((t >= 10 * US) & (t < 340 * US), 1.2, 0.0)
    inp = np.where(step, 0.335, 0.34)
    lines = {"vbn": drain(t, 340 * US, 0.167, 0.0, 40e-9), "vbp": drain(t, 340 * US, 0.227, 0.5, 30e-9),
             "vg1": drain(t, 340 * US, 0.195, 0.5, 70e-9), "vg2": drain(t, 340 * US, 0.198, 0.5, 20e-9)}
    return write_table(path, ["time", "v(out)", "v(inp)", "v(en)", *lines],
                       [t, out, inp, en, *lines.values()])


def test_follower_reads_the_tail_before_en_falls_and_the_bias_decay(tmp_path):
    got = bench.follower(follower_run(tmp_path / "ota_follower.dat"), 0.5)
    assert got["wake_delay_s"] == pytest.approx(40 * US, rel=0.01)
    assert got["slew_v_per_s"] == pytest.approx(20e3, rel=0.01)
    assert got["tau_follower_s"] == pytest.approx(6 * US, rel=0.01)
    assert got["bias_decay_s"] == pytest.approx(70e-9, rel=0.02)


def test_follower_fails_without_the_bias_lines(tmp_path):
    t = np.linspace(0, 350 * US, 3501)
    path = write_table(tmp_path / "ota_follower.dat", ["time", "v(out)", "v(inp)", "v(en)"],
                       [t, np.full_like(t, 0.34), np.full_like(t, 0.34),
                        np.where((t >= 10 * US) & (t < 340 * US), 1.2, 0.0)])
    with pytest.raises(FigureError):
        bench.follower(path, 0.5)


def two_wakes(path, first_us, second_us, sleep_us):
    """en high from 10 us for 250 us and again after the sleep; vout settles in each at a step.

    Every edge falls halfway between two samples.
    """
    t = np.arange(0, 510 + sleep_us + 0.05, 0.1) * US + 0.05 * US
    again = (260 + sleep_us) * US
    en = np.where(((t > 10 * US) & (t < 260 * US)) | (t > again), 1.2, 0.0)
    vout = np.full_like(t, 0.5)
    vout[(t > (10 + first_us) * US) & (t < 260 * US)] = 0.34
    vout[t > again + second_us * US] = 0.34
    return write_table(path, ["time", "v(vout)", "hn", "v(en)", "v(track)"], [t, vout, vout, en, en])


def test_second_wake_times_the_wake_after_the_sleep_in_either_order(tmp_path):
    for first, second in ((60.0, 45.0), (45.0, 60.0)):
        path = two_wakes(tmp_path / "sleep.dat", first, second, 10)
        assert wake_up(path) == pytest.approx(first, abs=0.1)
        assert bench.second_wake(path) == pytest.approx(second, abs=0.1)


def test_wake_up_times_the_first_en_edge_at_or_after_a_time(tmp_path):
    path = two_wakes(tmp_path / "sleep.dat", 60.0, 45.0, 100)
    assert wake_up(path, after=0) == pytest.approx(60.0, abs=0.1)
    assert wake_up(path, after=11 * US) == pytest.approx(45.0, abs=0.1)
    with pytest.raises(FigureError):
        wake_up(path, after=361 * US)


def test_second_wake_fails_without_a_second_wake(tmp_path):
    path = two_wakes(tmp_path / "sleep.dat", 60.0, 45.0, 10)
    lines = path.read_text().splitlines()
    # cut the run 100 us after en rises again, short of the 200 us that the final value needs
    keep = [line for line in lines[1:] if float(line.split()[0]) <= 370 * US]
    path.write_text("\n".join([lines[0], *keep]) + "\n")
    with pytest.raises(FigureError):
        bench.second_wake(path)
    t = np.linspace(0, 500 * US, 501)
    once = write_table(tmp_path / "once.dat", ["time", "v(vout)", "v(en)"],
                       [t, np.full_like(t, 0.34), np.where(t >= 10 * US, 1.2, 0.0)])
    with pytest.raises(FigureError):
        bench.second_wake(once)


def test_deck_text_sets_each_parameter_and_names_the_data_file():
    text = bench.deck_text("ip_sleep", "ip_sleep_100us", {"vin": 0.3, "sleep": "100u"})
    assert ".param vin=0.3\n" in text and ".param sleep=100u\n" in text
    assert "wrdata ip_sleep_100us.dat" in text and "ip_sleep.dat" not in text
    with pytest.raises(FigureError):
        bench.deck_text("ip_wake", "ip_wake", {"sleep": "10u"})


# trim

def test_trim_pins_are_sign_and_magnitude():
    assert bench.trim_pins(5) == {"trim5": 0, "trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    assert bench.trim_pins(-5) == {"trim5": 1, "trim4": 0, "trim3": 0, "trim2": 1, "trim1": 0, "trim0": 1}
    assert bench.trim_pins(-16) == {"trim5": 1, "trim4": 1, "trim3": 0, "trim2": 0, "trim1": 0, "trim0": 0}
    assert bench.trim_pins(31) == {"trim5": 0, "trim4": 1, "trim3": 1, "trim2": 1, "trim1": 1, "trim0": 1}
    assert set(bench.trim_pins(0).values()) == {0}
    for code in (32, -32, 1.5, "3"):
        with pytest.raises(FigureError):
            bench.trim_pins(code)


def test_trim_step_averages_between_the_outermost_codes():
    # steps of 0.8 mV below code 0 and 1.2 mV above, in either order of reading
    offsets = {-16: 0.5e-3 - 16 * 0.8e-3, 0: 0.5e-3, 16: 0.5e-3 + 16 * 1.2e-3}
    assert bench.trim_step(offsets) == pytest.approx(1.0e-3, rel=1e-9)
    assert bench.trim_step(dict(reversed(list(offsets.items())))) == pytest.approx(1.0e-3, rel=1e-9)
    # larger below than above
    assert bench.trim_step({-8: -12e-3, 0: -2e-3, 24: 10e-3}) == pytest.approx(22e-3 / 32, rel=1e-9)


@pytest.mark.parametrize("offsets", [
    {-16: 14e-3, 0: 0.5e-3, 16: -13e-3},
    {-16: -13e-3, 0: 16e-3, 16: 15e-3},
    {-16: -13e-3, 16: 15e-3},
    {0: 0.5e-3, 16: 15e-3, 8: 7e-3},
    {-16: -13e-3, 0: math.nan, 16: 15e-3},
    {},
], ids=["falling", "not monotonic", "no code 0", "one sign", "nan", "empty"])
def test_trim_step_refuses_a_garbled_reading(offsets):
    with pytest.raises(FigureError):
        bench.trim_step(offsets)


def test_cancelling_code_takes_the_nearest_code_of_either_sign():
    assert bench.cancelling_code(1.44e-3, 0.927e-3) == -2
    assert bench.cancelling_code(-1.44e-3, 0.927e-3) == 2
    assert bench.cancelling_code(0.4e-3, 0.927e-3) == 0
    assert bench.cancelling_code(-5.1e-3, 1.0e-3) == 5
    # a half step goes away from zero
    assert bench.cancelling_code(1.5e-3, 1.0e-3) == -2
    assert bench.cancelling_code(-1.5e-3, 1.0e-3) == 2
    assert bench.cancelling_code(31.4e-3, 1.0e-3) == -31


@pytest.mark.parametrize("error, step", [
    (1e-3, 0.0), (1e-3, -0.9e-3), (math.nan, 0.9e-3), (1e-3, math.inf), (32e-3, 1e-3), (-40e-3, 1e-3),
], ids=["no step", "negative step", "nan error", "infinite step", "beyond 31", "beyond -31"])
def test_cancelling_code_fails_without_a_code(error, step):
    with pytest.raises(FigureError):
        bench.cancelling_code(error, step)


def test_larger_keeps_the_sign_in_either_order():
    assert bench.worse(0.1, -0.3) == -0.3
    assert bench.worse(-0.3, 0.1) == -0.3
    assert bench.worse(0.2, -0.05) == 0.2
    assert bench.worse(-0.05, 0.2) == 0.2


SCHEMATIC_OTA = """.subckt ota vdd vss ibias en inp inn out
Xbias vdd vss ibias en vbn vbp bias
Xin vdd vss inp inn vbn vbp en n1 nd input_stage
.ends ota
"""
FLAT_OTA = """* ota, extracted by Magic
.subckt ota vdd vss ibias en inp inn out
X0 xin_nd xin_vg2 xin_sp inn sg13_lv_pmos w=4u l=10u
.ends
"""


def test_inner_names_follow_the_netlist():
    assert not bench.flat_ota(".subckt input_stage a b\nXm a b c d sg13_lv_nmos\n.ends\n" + SCHEMATIC_OTA)
    assert bench.flat_ota(FLAT_OTA)
    probes = "let vg1 = v(xota.xin_vg1)\nlet sp = v(xdut.xota.xin_sp)\nlet hn = v(xdut.hn)\n"
    assert bench.inner_names(probes, flat=True) == probes
    assert bench.inner_names(probes, flat=False) == \
        "let vg1 = v(xota.xin.vg1)\nlet sp = v(xdut.xota.xin.sp)\nlet hn = v(xdut.hn)\n"
    with pytest.raises(FigureError):
        bench.flat_ota(".subckt sampler vdd vss\n.ends\n")


def test_trim_deck_takes_every_pin():
    text = bench.deck_text("ota_trim", "ota_trim_minus_5", {"vin": 0.34, **bench.trim_pins(-5)})
    for pin, level in (("trim5", 1), ("trim4", 0), ("trim3", 0), ("trim2", 1), ("trim1", 0), ("trim0", 1)):
        assert f".param {pin}={level}\n" in text
    text = bench.deck_text("ip_hold", "ip_hold_low_trim_plus_5", {"vin": 0.3, **bench.trim_pins(5)})
    assert ".param trim5=0\n" in text and ".param trim2=1\n" in text
    assert "wrdata ip_hold_low_trim_plus_5.dat" in text


# printed figures

def test_printed_reads_one_value_and_refuses_the_rest():
    assert figures.printed("x\nswitch_ohm = 5.2e4\n", "switch_ohm") == pytest.approx(5.2e4)
    for log in ("", "switch_ohm = 1\nswitch_ohm = 2\n", "switch_ohm = nan\n", "switch_ohm = abc\n"):
        with pytest.raises(FigureError):
            figures.printed(log, "switch_ohm")


def test_worst_of_two_conversions_in_either_order():
    early = {"settle_us": 60.0, "ready_margin_us": 40.0}
    late = {"settle_us": 80.0, "ready_margin_us": 20.0}
    for pair in ((early, late), (late, early)):
        assert bench.worst(pair) == (80.0, 20.0)


def test_parameter_file_lists_every_value(tmp_path):
    bench.write_parameters(tmp_path, {"VDD_V": 0.5, "WAKE_DELAY_S": 3.8e-5})
    text = (tmp_path / "model_params.svh").read_text()
    assert "`define MODEL_PARAMS .VDD_V(5.000000000e-01), .WAKE_DELAY_S(3.800000000e-05)" in text


# the model's own equations, run in Icarus

@pytest.fixture(scope="module")
def model_image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    folder = tmp_path_factory.mktemp("model")
    bench.write_parameters(folder, {
        "VDD_V": 0.5, "WAKE_DELAY_S": 30e-6, "BIAS_DECAY_S": 10e-6, "SLEW_V_PER_S": 20e3,
        "TAU_FOLLOWER_S": 5e-6,
        "OFFSET_LOW_V": 1e-3, "OFFSET_HIGH_V": 1e-3, "TRIM_STEP_V": 1e-3, "R_SOURCE_OHM": 1e6, "R_SWITCH_OHM": 0.0, "C_HOLD_F": 2e-12,
        "PEDESTAL_LOW_V": 2e-3, "PEDESTAL_HIGH_V": 4e-3, "DROOP_LOW_V_PER_S": -5.0,
        "DROOP_HIGH_V_PER_S": -5.0, "HOLD_START_V": 0.34})
    return folder, bench.compile_model(folder)


def test_model_wakes_as_its_equations_say(model_image):
    _, image = model_image
    path = bench.run_model(image, "wake", 0.34, 250)
    # slew from 0.5 V down to 0.100 V above the target, then 2 mV left after tau ln(50)
    final = 0.341
    expected = 30 + (0.5 - (final + 20e3 * 5e-6)) / 20e3 * 1e6 + 5 * math.log(0.1 / 2e-3)
    assert wake_up(path) == pytest.approx(expected, abs=0.5)


def test_model_wakes_sooner_after_a_short_sleep(model_image):
    _, image = model_image
    # the bias keeps exp(-0.5) of its charge after 5 us, and the delay is shortened by that share
    slew_and_tail = (0.5 - (0.341 + 20e3 * 5e-6)) / 20e3 * 1e6 + 5 * math.log(0.1 / 2e-3)
    path = bench.run_model(image, "sleep", 0.34, 520, 5)
    assert bench.second_wake(path) == pytest.approx(30 * (1 - math.exp(-0.5)) + slew_and_tail, abs=0.5)
    path = bench.run_model(image, "sleep", 0.34, 610, 100)
    assert bench.second_wake(path) == pytest.approx(30 + slew_and_tail, abs=0.5)


def test_model_steps_the_input_five_microseconds_after_hold(model_image):
    _, image = model_image
    w = figures.Waves(bench.run_model(image, "conversion", 0.30, bench.CONVERSION_RUN_US), scale="time")
    t_hold = figures.edge(w, "v(hold)", rising=True)
    assert bench.step_time(w.time(), w.real("v(vs)"), -0.06) == pytest.approx(t_hold + 5 * US, abs=0.2 * US)


def test_model_holds_with_its_offset_pedestal_and_droop(model_image):
    _, image = model_image
    path = bench.run_model(image, "conversion", 0.30, bench.CONVERSION_RUN_US)
    # pedestal 2 mV at 0.30 V, offset 1 mV, droop -5 V/s over 200 us of hold
    assert figures.held_error(figures.Waves(path, scale="time")) == pytest.approx(2 + 1 - 5 * 200e-3, abs=0.1)
    assert figures.droop(path)["droop_mv"] == pytest.approx(5.0, rel=0.02)


def test_model_trim_moves_the_offset_by_its_step_in_either_sign(model_image):
    _, image = model_image
    # 2 mV untrimmed at 0.30 V, and 1 mV a step
    for code, expected in ((3, 5.0), (-3, -1.0), (-31, -29.0), (0, 2.0)):
        path = bench.run_model(image, "conversion", 0.30, bench.CONVERSION_RUN_US, trim_code=code)
        assert figures.held_error(figures.Waves(path, scale="time")) == pytest.approx(expected, abs=0.1)


def test_model_testbench_refuses_a_code_out_of_range(model_image):
    _, image = model_image
    with pytest.raises(subprocess.CalledProcessError):
        bench.run_model(image, "conversion", 0.30, 100, trim_code=32)


# record

def test_summary_of_conversions_reads_error_and_line():
    sampled = np.array([0.30, 0.34, 0.38])
    held = 1.01 * sampled + 0.002
    table = np.column_stack([[0, 1, 2], sampled, sampled, held, [100, 100, 110]])
    got = record.summarise(table)
    assert got["gain"] == pytest.approx(1.01, rel=1e-6)
    assert got["offset_mv"] == pytest.approx(2.0, abs=1e-6)
    assert got["error_min_mv"] == pytest.approx(5.0, abs=1e-6)
    assert got["error_max_mv"] == pytest.approx(5.8, abs=1e-6)
    assert got["ready_max_us"] == 110


def test_record_table_must_be_whole(tmp_path):
    path = tmp_path / "random.txt"
    path.write_text("index vin_v sampled_v held_v ready_us\n0 0.3 0.3 0.301 100\n")
    assert len(record.read_table(path, 1)) == 1
    with pytest.raises(record.RecordError):
        record.read_table(path, 2)
    path.write_text("index vin_v sampled_v held_v ready_us\n0 0.3 x 0.301 100\n")
    with pytest.raises(record.RecordError):
        record.read_table(path, 1)
    with pytest.raises(record.RecordError):
        record.read_table(tmp_path / "missing.txt", 1)


def test_record_conversions_follow_the_equations(model_image, tmp_path):
    folder, _ = model_image
    image = bench.compile_model(folder, tmp_path / "record.vvp")
    table = record.run(image, tmp_path, "transfer", 3, 1)
    # pedestal 2 to 4 mV from 0.30 to 0.38 V, offset 1 mV, droop -5 V/s over 200 us of hold
    assert table[:, 1] == pytest.approx([0.30, 0.34, 0.38])
    errors = (table[:, 3] - table[:, 2]) * 1e3
    assert errors == pytest.approx([2.0, 3.0, 4.0], abs=0.1)
    assert table[:, 4] == pytest.approx([100.0, 100.0, 100.0])


# the model's own test in the logic bench

MODEL_TEST = ROOT / "logic" / "model_test.sv"
MODEL = ROOT / "model" / "abide_hold_model.sv"


def model_test(folder, model_text):
    """failures = N of logic/model_test.sv run against the given model source."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is not on PATH")
    source = folder / "abide_hold_model.sv"
    source.write_text(model_text)
    image = folder / "model_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_test", "-o", str(image),
                    str(MODEL_TEST), str(source)], check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    return figures.printed(result.stdout, "failures")


def test_model_test_passes_on_the_model(tmp_path):
    assert model_test(tmp_path, MODEL.read_text()) == 0


@pytest.mark.parametrize("old, new", [
    # offset, pedestal and droop extrapolated past the characterised inputs
    ("        if (bounded < INPUT_MIN_V)", "        if (1'b0)"),
    # an unknown en read as low
    ("        if ($isunknown(en))\n", "        if (1'b0)\n"),
    # an unknown track or hold freezing hn
    ("        if ($isunknown(track) || $isunknown(hold)) begin\n            hold_node = NOT_A_NUMBER;",
     "        if (1'b0) begin\n            hold_node = NOT_A_NUMBER;"),
    # a bias that does not drain while asleep
    ("            bias = bias * DRAIN_GAIN;", "            bias = bias;"),
], ids=["extrapolated", "en X low", "hn frozen", "bias kept"])
def test_model_test_catches_a_broken_model(tmp_path, old, new):
    text = MODEL.read_text()
    assert text.count(old) == 1
    assert model_test(tmp_path, text.replace(old, new)) > 0
