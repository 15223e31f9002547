"""Tests of the supply-rejection, supply-step and sleep figures of benches/figures.py."""

import functools
import math

import numpy as np
import pytest

import test_figures
from test_figures import figures, garble, pwl, refuses, time_grid, write_waves


def write_case(folder, case):
    name, (scale_name, scale, vectors) = case
    write_waves(folder / name, scale_name, scale, vectors, digits=12)


def cut(case, stop):
    name, (scale_name, t, vectors) = case
    keep = t <= stop
    return name, (scale_name, t[keep], {k: v[keep] for k, v in vectors.items()})


# logic with the bridges' 10 ns edges
logic = functools.partial(test_figures.logic, ramp=10e-9)


def ramps(*edges, ramp=10e-9):
    return [when + shift for when in edges for shift in (-ramp / 2, ramp / 2)]


# psrr

FREQUENCY = 10 * 10 ** (np.arange(5 * 50 + 1) / 50)  # 10 Hz to 1 MHz, 50 a decade
RAIL = 2.0 - 0.5j
# sweep points, where the dips of the curves below are put
F60K, F40K, F20K = 10 ** 4.78, 10 ** 4.6, 10 ** 4.3


def rejection_curve(dip_db, dip_hz, floor_db=24.0):
    """Rejection in dB, straight in log f: floor_db to 1 kHz, down to dip_db at dip_hz, then up."""
    return lambda f: np.interp(np.log10(f), [1, 3, math.log10(dip_hz), 6],
                               [floor_db, floor_db, dip_db, 30.0])


CURVES = {"low": rejection_curve(2.0, F60K), "mid": rejection_curve(2.5, F40K, floor_db=25.0),
          "high": rejection_curve(3.0, F20K)}


def psrr_case(curves=None, f=FREQUENCY, inductance=1e12, hold_cap=2e-12):
    curves = curves or CURVES
    vectors = {"v(vdd)": np.full(f.shape, RAIL)}
    for name, curve in curves.items():
        # a turning phase, so only the magnitude is read
        vectors[f"v(vout{name})"] = RAIL * 10 ** (-curve(f) / 20) * np.exp(-1j * np.arctan(f / 3e4))
    vectors["hold_cap"] = np.full(f.shape, hold_cap)
    vectors["fixture_inductance"] = np.full(f.shape, inductance)
    return "psrr.dat", ("frequency", f, vectors)


def test_psrr_spot_and_worst(tmp_path):
    write_case(tmp_path, psrr_case())
    got = figures("psrr", tmp_path)
    assert got["band_low_hz"] == pytest.approx(10)
    assert got["band_high_hz"] == pytest.approx(1e6)
    assert got["fixture_hz"] == pytest.approx(1 / (2 * math.pi * math.sqrt(2.0)), rel=1e-5)
    for name, curve in CURVES.items():
        for label, frequency in (("10hz", 10), ("1khz", 1e3), ("10khz", 1e4), ("100khz", 1e5)):
            assert got[f"rejection_{label}_{name}_db"] == pytest.approx(
                float(curve(frequency)), abs=1e-4), (name, label)
    assert got["worst_low_db"] == pytest.approx(2.0, abs=1e-6)
    assert got["worst_low_hz"] == pytest.approx(F60K, rel=1e-5)
    assert got["worst_mid_db"] == pytest.approx(2.5, abs=1e-6)
    assert got["worst_mid_hz"] == pytest.approx(F40K, rel=1e-5)
    assert got["worst_high_db"] == pytest.approx(3.0, abs=1e-6)
    assert got["worst_high_hz"] == pytest.approx(F20K, rel=1e-5)
    assert got["rejection_1khz_mid_db"] == pytest.approx(25.0, abs=1e-6)


@pytest.mark.parametrize("low, high, worst_db, worst_hz", [
    ((2.0, F60K), (3.0, F20K), 2.0, F60K),
    ((3.0, F60K), (2.0, F20K), 2.0, F20K),
])
def test_psrr_worst_of_inputs(tmp_path, low, high, worst_db, worst_hz):
    curves = {"low": rejection_curve(*low), "mid": rejection_curve(4.0, F40K),
              "high": rejection_curve(*high)}
    write_case(tmp_path, psrr_case(curves))
    got = figures("psrr", tmp_path)
    assert got["worst_db"] == pytest.approx(worst_db, abs=1e-6)
    assert got["worst_hz"] == pytest.approx(worst_hz, rel=1e-5)


def test_psrr_sign(tmp_path):
    # an output twice the rail's ripple is -6 dB of rejection, one tenth of it +20 dB
    curves = {"low": lambda f: np.full(f.shape, -20 * math.log10(2)),
              "mid": lambda f: np.full(f.shape, 20.0), "high": lambda f: np.full(f.shape, 20.0)}
    write_case(tmp_path, psrr_case(curves))
    got = figures("psrr", tmp_path)
    assert got["rejection_1khz_low_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert got["rejection_1khz_mid_db"] == pytest.approx(20.0, abs=1e-6)
    assert got["worst_db"] == pytest.approx(-6.0206, abs=1e-4)


def test_psrr_refuses_loading_fixture(tmp_path):
    # 1 GH with 2 pF resonates at 3.6 Hz, so it loads hn at 10 Hz
    write_case(tmp_path, psrr_case(inductance=1e9))
    assert "fixture loads hn" in refuses("psrr", tmp_path)


def test_psrr_refuses_missing_spot(tmp_path):
    f = 12 * 10 ** (np.arange(4 * 50 + 1) / 50)
    write_case(tmp_path, psrr_case(f=f))
    assert "10 Hz" in refuses("psrr", tmp_path)


def test_psrr_refuses_real_output(tmp_path):
    name, (scale_name, f, vectors) = psrr_case()
    vectors["v(voutmid)"] = np.abs(vectors["v(voutmid)"])
    write_case(tmp_path, (name, (scale_name, f, vectors)))
    assert "complex" in refuses("psrr", tmp_path)


def test_psrr_refuses_varying_capacitance(tmp_path):
    name, (scale_name, f, vectors) = psrr_case()
    vectors["hold_cap"] = np.linspace(2e-12, 3e-12, f.size)
    write_case(tmp_path, (name, (scale_name, f, vectors)))
    assert "hold_cap" in refuses("psrr", tmp_path)


# supply_step

EN, TRACK_FALL, HOLD_RISE, READY = 15e-6, 95e-6, 105e-6, 115e-6
AWAY, BACK = 200.5e-6, 600.5e-6  # midpoints of the rail's 1 us edges
STOP = 950e-6
DROOP = -2.0  # V/s, the straight line that the output follows before and between the steps

# each input: (peak, shift) of the output and the shift of hn, in mV, for the first and second step
RESPONSES = {
    "low": ((11.2, 1.2, 0.8), (-8.4, -0.4, -0.3)),
    "mid": ((10.2, 0.2, 0.7), (-9.4, -1.4, -0.6)),
    "high": ((9.2, 2.0, 0.9), (-7.4, 0.6, 0.1)),
}


def bump(t, when, peak, shift, rise=2e-6, fall=50e-6):
    """Response to a step at when: up to peak in rise, straight to shift in fall, then flat."""
    return pwl(t, (0, 0), (when, 0), (when + rise, peak * 1e-3),
               (when + rise + fall, shift * 1e-3), (1, shift * 1e-3))


def step_knots(when, rise=2e-6, fall=50e-6):
    return [when, when + rise, when + rise + fall]


def supply_step_case(responses=None, first_step=0.025, away=AWAY, back=BACK, stop=STOP,
                     hold_fall=None):
    responses = responses or RESPONSES
    edges = [away - 0.5e-6, away + 0.5e-6, back - 0.5e-6, back + 0.5e-6]
    t = time_grid(stop, 1e-6, *edges, *step_knots(away), *step_knots(back),
                  *ramps(EN, TRACK_FALL, HOLD_RISE, READY))
    vdd = pwl(t, (0, 0.5), (edges[0], 0.5), (edges[1], 0.5 + first_step),
              (edges[2], 0.5 + first_step), (edges[3], 0.5), (1, 0.5))
    hold = logic(t, HOLD_RISE) if hold_fall is None else logic(t, HOLD_RISE, hold_fall)
    vectors = {"v(vdd)": vdd, "v(en)": logic(t, EN), "v(track)": logic(t, EN, TRACK_FALL),
               "v(hold)": hold, "v(ready)": logic(t, READY)}
    for index, (name, (first, second)) in enumerate(responses.items()):
        base = 0.3 + 0.04 * index + DROOP * t
        vectors[f"v(vout{name})"] = (base + bump(t, away, first[0], first[1])
                                     + bump(t, back, second[0], second[1]))
        vectors[f"hn{name}"] = (base + bump(t, away, 0.5 * first[2], first[2])
                                + bump(t, back, 0.5 * second[2], second[2]))
    return "supply_step.dat", ("time", t, vectors)


def settle_us(peak, shift, rise=2.0, fall=50.0):
    """Settling time of a bump() within 1 mV of its shift, from the step's midpoint."""
    return rise + fall * (1 - 1.0 / abs(peak - shift))


def test_supply_step_known_answers(tmp_path):
    write_case(tmp_path, supply_step_case())
    got = figures("supply_step", tmp_path)
    assert got["first_step_mv"] == pytest.approx(25, abs=1e-6)
    assert got["step_after_ready_us"] == pytest.approx((AWAY - READY) * 1e6, abs=1e-3)
    for name, responses in RESPONSES.items():
        for direction, (peak, shift, hn_shift) in zip(("up", "down"), responses):
            assert got[f"{direction}_peak_{name}_mv"] == pytest.approx(peak, abs=1e-4), name
            assert got[f"{direction}_shift_{name}_mv"] == pytest.approx(shift, abs=1e-4), name
            assert got[f"{direction}_settle_{name}_us"] == pytest.approx(
                settle_us(peak, shift), abs=1e-3), name
            assert got[f"{direction}_hn_shift_{name}_mv"] == pytest.approx(hn_shift, abs=1e-4)
    assert got["peak_mv"] == pytest.approx(11.2, abs=1e-4)
    assert got["shift_mv"] == pytest.approx(2.0, abs=1e-4)
    assert got["settle_us"] == pytest.approx(settle_us(11.2, 1.2), abs=1e-3)


def test_supply_step_first_step_down(tmp_path):
    # at fast the rail steps down first, so the first response is the down step's
    write_case(tmp_path, supply_step_case(first_step=-0.025))
    got = figures("supply_step", tmp_path)
    assert got["first_step_mv"] == pytest.approx(-25, abs=1e-6)
    assert got["down_peak_low_mv"] == pytest.approx(11.2, abs=1e-4)
    assert got["up_shift_mid_mv"] == pytest.approx(-1.4, abs=1e-4)


@pytest.mark.parametrize("low, high, peak, shift, settle", [
    (((-12.0, 0.4, 0), (3.0, 0.1, 0)), ((11.0, -2.5, 0), (3.0, 0.1, 0)), -12.0, -2.5,
     settle_us(11.0, -2.5)),
    (((11.0, -2.5, 0), (3.0, 0.1, 0)), ((-12.0, 0.4, 0), (3.0, 0.1, 0)), -12.0, -2.5,
     settle_us(11.0, -2.5)),
    (((3.0, 0.1, 0), (12.0, 2.5, 0)), ((3.0, 0.1, 0), (-11.0, 0.4, 0)), 12.0, 2.5,
     settle_us(-11.0, 0.4)),
])
def test_supply_step_worst(tmp_path, low, high, peak, shift, settle):
    responses = {"low": low, "mid": ((4.0, 0.5, 0), (-4.0, -0.5, 0)), "high": high}
    write_case(tmp_path, supply_step_case(responses))
    got = figures("supply_step", tmp_path)
    assert got["peak_mv"] == pytest.approx(peak, abs=1e-4)
    assert got["shift_mv"] == pytest.approx(shift, abs=1e-4)
    assert got["settle_us"] == pytest.approx(settle, abs=1e-3)


def test_supply_step_refuses_step_near_ready(tmp_path):
    write_case(tmp_path, supply_step_case(away=140.5e-6))
    assert "after ready" in refuses("supply_step", tmp_path)


def test_supply_step_refuses_close_steps(tmp_path):
    write_case(tmp_path, supply_step_case(back=500.5e-6))
    assert "steps back" in refuses("supply_step", tmp_path)


def test_supply_step_refuses_short_run(tmp_path):
    write_case(tmp_path, cut(supply_step_case(), 880e-6))
    assert "run ends" in refuses("supply_step", tmp_path)


def test_supply_step_refuses_hold_that_falls(tmp_path):
    write_case(tmp_path, supply_step_case(hold_fall=400e-6))
    assert "v(hold)" in refuses("supply_step", tmp_path)


def test_supply_step_refuses_flat_rail(tmp_path):
    write_case(tmp_path, supply_step_case(first_step=0.0))
    assert "does not step" in refuses("supply_step", tmp_path)


# asleep

SLEEP = 205e-6
# each input: held hn and vout in V, hn's jump as en falls and its rise over the next ms in mV
SLEEPERS = {"low": (0.300, 0.301, 9.0, 2.0), "high": (0.381, 0.3805, 9.5, 1.5)}


def asleep_case(en_edges=(EN, SLEEP), track_edges=(EN, TRACK_FALL), stop=1.3e-3):
    t = time_grid(stop, 2e-6, *ramps(*en_edges, *track_edges, HOLD_RISE, READY),
                  SLEEP + 2e-6, SLEEP + 5e-6)
    vectors = {"v(en)": logic(t, *en_edges), "v(track)": logic(t, *track_edges),
               "v(hold)": logic(t, HOLD_RISE, SLEEP), "v(ready)": logic(t, READY, SLEEP)}
    for name, (hn, vout, jump, rise) in SLEEPERS.items():
        # hn droops 1 mV/ms in hold, jumps in the 2 us after en falls and then rises
        vectors[f"hn{name}"] = pwl(t, (0, 0.0), (TRACK_FALL, hn + 0.2e-3), (SLEEP, hn),
                                   (SLEEP + 2e-6, hn + jump * 1e-3),
                                   (1, hn + jump * 1e-3 + rise * (1 - SLEEP - 2e-6)))
        vectors[f"v(vout{name})"] = pwl(t, (0, 0.5), (EN + 30e-6, 0.5), (TRACK_FALL, vout),
                                        (SLEEP, vout), (SLEEP + 5e-6, 0.5), (1, 0.5))
    return "asleep.dat", ("time", t, vectors)


def test_asleep_known_answers(tmp_path):
    write_case(tmp_path, asleep_case())
    got = figures("asleep", tmp_path)
    assert got["sleep_after_ready_us"] == pytest.approx(90, abs=1e-3)
    for name, (hn, vout, jump, rise) in SLEEPERS.items():
        # read 1 us before en falls, where hn is still drooping towards its value at SLEEP
        held = hn + 0.2e-3 * 1e-6 / (SLEEP - TRACK_FALL)
        assert got[f"hn_held_{name}_mv"] == pytest.approx(held * 1e3, abs=1e-3), name
        assert got[f"vout_held_{name}_mv"] == pytest.approx(vout * 1e3, abs=1e-3), name
        for label, delay in (("10us", 10e-6), ("100us", 100e-6), ("1ms", 1e-3)):
            later = hn + jump * 1e-3 + rise * (delay - 2e-6)
            assert got[f"hn_change_{label}_{name}_mv"] == pytest.approx(
                (later - held) * 1e3, abs=1e-4), (name, label)
            assert got[f"vout_{label}_{name}_mv"] == pytest.approx(500, abs=1e-3), (name, label)


def test_asleep_refuses_short_sleep(tmp_path):
    write_case(tmp_path, cut(asleep_case(), 1.1e-3))
    assert "outside the run" in refuses("asleep", tmp_path)


def test_asleep_refuses_wake_within_sleep(tmp_path):
    write_case(tmp_path, asleep_case(en_edges=(EN, SLEEP, 800e-6)))
    assert "rises again" in refuses("asleep", tmp_path)


def test_asleep_refuses_second_track(tmp_path):
    write_case(tmp_path, asleep_case(track_edges=(EN, TRACK_FALL, 150e-6, 160e-6)))
    assert "v(track)" in refuses("asleep", tmp_path)


def test_asleep_refuses_en_that_stays_high(tmp_path):
    write_case(tmp_path, asleep_case(en_edges=(EN,)))
    assert "falling edge" in refuses("asleep", tmp_path)


# bad input, every bench

CASES = {
    "psrr": (psrr_case, "v(vouthigh)"),
    "supply_step": (supply_step_case, "hnmid"),
    "asleep": (asleep_case, "v(vouthigh)"),
}


@pytest.mark.parametrize("bench", CASES)
def test_refuses_missing_file(tmp_path, bench):
    assert "no such file" in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", CASES)
def test_refuses_missing_vector(tmp_path, bench):
    build, vector = CASES[bench]
    name, (scale_name, scale, vectors) = build()
    del vectors[vector]
    write_case(tmp_path, (name, (scale_name, scale, vectors)))
    assert vector in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", CASES)
def test_refuses_garbled_line(tmp_path, bench):
    build, _ = CASES[bench]
    case = build()
    write_case(tmp_path, case)
    line = garble(tmp_path / case[0], 2, "0.3.4")
    assert f"line {line}" in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", CASES)
def test_refuses_nan(tmp_path, bench):
    build, _ = CASES[bench]
    case = build()
    write_case(tmp_path, case)
    path = tmp_path / case[0]
    lines = path.read_text().splitlines()
    fields = lines[4].split()
    fields[-1] = "nan"
    lines[4] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert "NaN" in refuses(bench, tmp_path)
