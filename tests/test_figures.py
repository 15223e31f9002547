"""Tests of benches/figures.py on synthetic wrdata files and one ngspice loop."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "figures.py"
TIAN_DECK = ROOT / "tests" / "cases" / "figures_tian.sp"
THERMAL_27 = 1.380649e-23 * 300.15 / 1.602176634e-19
THERMAL_70 = 1.380649e-23 * 343.15 / 1.602176634e-19


# running the script

def run(bench, folder, *extra, temp="27"):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run(
        [sys.executable, str(SCRIPT), bench, *map(str, extra)],
        cwd=folder, env=env, capture_output=True, text=True, timeout=60)


def parse(stdout):
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray output line {line!r}"
        values[match[1]] = float(match[2])
    return values


def figures(bench, folder, *extra, **options):
    result = run(bench, folder, *extra, **options)
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def refuses(bench, folder, *extra, **options):
    result = run(bench, folder, *extra, **options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


# writing wrdata files

def write_waves(path, scale_name, scale, vectors, digits=8):
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + "".join(f"{name:<{digits + 8}}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .{digits}e} " for value in row))
    path.write_text("\n".join(lines) + "\n")


def garble(path, field, text):
    """Put text in one field of the middle line of a wave file; the line's number."""
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    fields = lines[middle].split()
    fields[field] = text
    lines[middle] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return middle + 1


def cut(files, name, t_max):
    """Drop the samples of one wave file after t_max."""
    scale_name, t, vectors = files[name]
    keep = t <= t_max
    files[name] = (scale_name, t[keep], {k: v[keep] for k, v in vectors.items()})


def write_case(folder, files):
    for name, (scale_name, scale, vectors) in files.items():
        write_waves(folder / name, scale_name, scale, vectors)


def pwl(t, *knots):
    times, values = zip(*knots)
    return np.interp(t, times, values)


def time_grid(stop, step, *knots):
    """Uniform grid that also holds every knot time, so the script's linear
    interpolation reproduces the piecewise-linear waveforms exactly."""
    grid = np.unique(np.round(np.concatenate((np.arange(0, stop + step / 2, step), knots)), 15))
    return grid[grid <= stop * (1 + 1e-9)]


def logic(t, *edges, high=1.2, ramp=0.1e-6):
    """Logic vector starting low; each edge toggles it with a ramp centred
    on the given time."""
    knots = [(0.0, 0.0)]
    level = 0.0
    for when in edges:
        knots.append((when - ramp / 2, level))
        level = high - level
        knots.append((when + ramp / 2, level))
    return pwl(t, *knots)


def ramp_knots(*edges, ramp=0.1e-6):
    return [when + shift for when in edges for shift in (-ramp / 2, 0, ramp / 2)]


# analytic helpers

def unity(transfer, low=1e-3, high=1e9):
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(transfer(middle)) > 1:
            low = middle
        else:
            high = middle
    return low


def two_pole(a0, f1, f2):
    return lambda f: a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))


def probe_runs(y11, y12, y21, y22):
    """Probe quantities of both runs for a loop seen as a two-port at the
    break, with node x on the + terminal of the probe source."""
    total = y11 + y12 + y21 + y22
    return {
        "vx_v": (y12 + y22) / total,
        "ix_v": -(y11 * y22 - y12 * y21) / total,
        "vx_i": 1 / total,
        "ix_i": (y21 + y22) / total,
    }


# bench cases

FREQUENCY = np.logspace(-2, 7, 9 * 50 + 1)
OL = two_pole(3000, 0.05, 300)
LOOP_T0, LOOP_F1, LOOP_F2 = 2000, 5.0, 8e3


def loop_probe(f, t0=LOOP_T0, f1=LOOP_F1, f2=LOOP_F2, poles=(1, 1)):
    # vout side: 1 mS at DC with a pole at f2; inn side loads with 0.5 mS
    y22 = np.full(f.shape, 0.5e-3, dtype=complex)
    y11 = 1e-3 * (1 + 1j * f / f2) ** poles[1] - y22
    y12 = t0 * 1e-3 / (1 + 1j * f / f1) ** poles[0]
    return probe_runs(y11, y12, np.zeros(f.shape), y22)


def openloop_case(ol=OL, probe=None):
    f = FREQUENCY
    vectors = {"ol": ol(f) + 0j}
    vectors.update(probe if probe is not None else loop_probe(f))
    return {"openloop.dat": ("frequency", f, vectors)}


SUPPLY_ON, SUPPLY_FALL = 20e-6, 260e-6
SUPPLY_BRANCHES = {"bias": 20e-9, "input": 80e-9, "second": 60e-9, "output": 300e-9,
                   "m7_m8": 35e-9, "sampler": 0.1e-9, "trim": 4.9e-9}
SUPPLY_NODES = {"ibias": 0.001, "vbn": 0.002, "vbp": 0.5, "s12": 0.499, "vg1": 0.498, "vg2": 0.44,
                "nd": 0.003, "ns": 0.497, "n1": 0.004, "n2": 0.005, "n7": 0.496, "s8": 0.495,
                "s10": 0.494, "dac_m1": 0.4931, "dac_m2": 0.4932, "dac_m3": 0.4933, "dac_m4": 0.4934,
                "dac_b0": 0.4935, "dac_b1": 0.4936, "dac_b2": 0.4937, "dac_b3": 0.4938,
                "dac_b4": 0.4939, "dac_x0": 0.4941, "dac_x1": 0.4942, "dac_x2": 0.4943,
                "dac_x3": 0.4944, "dac_x4": 0.4945, "dac_tsum": 0.4946, "dac_ts": 0.006,
                "dac_dmp": 0.4947, "dac_t5b": 0.4948}
# sleep and awake currents of each clamp; signs as the device reads them, drain to source
SUPPLY_CLAMPS = {"vbn": (1e-12, 0), "ibias": (17e-12, 0), "vbp": (-4e-12, 0), "s12": (-14e-12, 0),
                 "sp": (-6e-12, 1e-17), "vg1": (-3e-12, 2e-17), "vg2": (-2e-12, 3e-17),
                 "ns": (-15e-12, 4e-17), "nd": (3e-12, 3.5e-12), "n1": (8e-12, 3.8e-12),
                 "n2": (15e-12, 0), "n7": (-0.2e-12, 0), "s8": (-13e-12, 0), "s10": (-33e-12, 0),
                 "park": (-16e-12, 0), "dac_tsum": (-7e-12, 0), "dac_dmp": (-9e-12, 0)}


def supply_case(hn_peak=0.12, vout_peak=0.08, vg2_peak=0.06, settled=True):
    on, fall = SUPPLY_ON, SUPPLY_FALL
    t = time_grid(330e-6, 0.5e-6, *ramp_knots(on, fall), 18e-6, 159e-6, 270e-6, 300e-6)
    vdd = np.full(t.shape, 0.5)
    # asleep 0.3 nA from the operating point, 5 uA up to 159 us, then 600 nA awake, a 100 nA
    # tail after en falls and 0.9 nA still decaying 50 us later
    sleep_end = 0.3e-9 if settled else 0.36e-9
    idd = pwl(t, (0, 0.3e-9), (18e-6, sleep_end), (on, sleep_end), (on + 1e-9, 5e-6),
              (159e-6 - 1e-9, 5e-6), (159e-6, 600e-9), (fall, 600e-9), (fall + 1e-9, 100e-9),
              (300e-6 - 1e-9, 100e-9), (300e-6, 0.9e-9), (330e-6, 0.9e-9))
    iib = pwl(t, (0, 0.1e-9), (on, 0.1e-9), (on + 1e-9, 100e-9), (fall, 100e-9),
              (fall + 1e-9, 0.1e-9))
    # Asleep, the wells sit below the source rail sp by the peaks given; 200 mV of sp - hn
    # after en falls and 100 mV of vdd - vout awake must not count.
    sources = pwl(t, (0, 0.5), (on, 0.5), (on + 1e-6, 0.478), (fall, 0.478), (fall + 1e-6, 0.5))
    hn = pwl(t, (0, 0.5 - hn_peak), (on, 0.5 - hn_peak), (50e-6, 0.34), (fall, 0.34),
             (270e-6, 0.3), (330e-6, 0.31))
    vout = pwl(t, (0, 0.5 - vout_peak), (on, 0.5 - vout_peak), (50e-6, 0.4), (fall, 0.4),
               (270e-6, 0.5), (330e-6, 0.5))
    mid = pwl(t, (0, 0.45), (on, 0.45), (50e-6, 0.34), (330e-6, 0.34))
    nodes = {f"node_{name}": np.full(t.shape, value) for name, value in SUPPLY_NODES.items()}
    nodes["node_vg2"] = pwl(t, (0, 0.5 - vg2_peak), (on, 0.5 - vg2_peak), (50e-6, 0.2), (330e-6, 0.2))
    vectors = {"v(vdd)": vdd, "idd": idd, "iib": iib, "v(en)": logic(t, on, fall), "hn": hn,
               "mid": mid, "sp": sources, "v(vout)": vout, **nodes,
               "hn_junction": pwl(t, (0, 0.02e-12), (on, 0.02e-12), (50e-6, 5e-12), (330e-6, 5e-12))}
    for name, (asleep, awake) in SUPPLY_CLAMPS.items():
        vectors[f"clamp_{name}"] = pwl(t, (0, asleep), (on, asleep), (on + 1e-9, awake),
                                       (fall, awake), (fall + 1e-9, asleep))
    # branch currents: the awake values from 159 us, ten times higher before
    for name, current in SUPPLY_BRANCHES.items():
        vectors[f"i_{name}"] = pwl(t, (0, 10 * current), (159e-6 - 1e-9, 10 * current),
                                   (159e-6, current), (fall, current),
                                   (fall + 1e-9, 0.01 * current), (330e-6, 0.01 * current))
    return {"supply.dat": ("time", t, vectors)}


CYCLE_EN = 20e-6


def cycle_case(vout_knots=None, final_shift=True):
    en = CYCLE_EN
    if vout_knots is None:
        # overshoot of 10 mV, then a late 2.5 mV excursion
        vout_knots = [(0, 0.0), (en, 0.0), (60e-6, 0.35), (80e-6, 0.3395),
                      (100e-6, 0.3425), (130e-6, 0.34)]
    if final_shift:
        # after t_en + 200 us the input moves and vout follows
        vout_knots = vout_knots + [(240e-6, 0.34), (300e-6, 0.27)]
    knots = [time for time, _ in vout_knots]
    t = time_grid(400e-6, 0.5e-6, *knots, *ramp_knots(en, 25e-6, 110e-6, 111e-6, 120e-6))
    # a ready pulse before en and a second sample later on must be ignored
    vs = pwl(t, (0, 0.34), (240e-6, 0.34), (300e-6, 0.27))
    # hn sits 1.5 mV under vs as track falls, and elsewhere far from it
    hn = pwl(t, (0, 0.2), (30e-6, 0.2), (100e-6, 0.3385), (110e-6, 0.3385),
             (111e-6, 0.345), (400e-6, 0.345))
    vectors = {
        "v(vout)": pwl(t, *vout_knots), "hn": hn, "v(vs)": vs,
        "v(en)": logic(t, en),
        "v(track)": logic(t, 25e-6, 110e-6, 320e-6, 380e-6),
        "v(hold)": logic(t, 111e-6, 319e-6, 381e-6),
        "v(ready)": logic(t, 3e-6, 6e-6, 120e-6, 310e-6, 390e-6),
    }
    return {"cycle.dat": ("time", t, vectors)}


def hold_case(hn_dip=0.29, vout_dip=0.33):
    t = time_grid(600e-6, 0.5e-6, *ramp_knots(10e-6, 15e-6, 100e-6, 101e-6, 350e-6),
                  5e-6, 50e-6, 60e-6, 150e-6, 151e-6, 200e-6, 250e-6, 501e-6)
    # the pMOS source rail sits 22 mV below vdd while awake
    sources = pwl(t, (0, 0.5), (10e-6, 0.5), (11e-6, 0.478), (600e-6, 0.478))
    # asleep, and again while tracking at 50 us, hn and vout sit low so sp - v reaches
    # 400 mV and 330 mV outside the hold window
    hn = pwl(t, (0, 0.1), (5e-6, 0.1), (9e-6, 0.36), (40e-6, 0.36), (50e-6, 0.15),
             (60e-6, 0.36), (180e-6, 0.36), (200e-6, hn_dip), (220e-6, 0.36), (600e-6, 0.36))
    vout = pwl(t, (0, 0.1), (5e-6, 0.1), (9e-6, 0.34), (40e-6, 0.34), (50e-6, 0.15),
               (60e-6, 0.34), (101e-6, 0.3399), (230e-6, 0.337062), (250e-6, vout_dip),
               (270e-6, 0.336182), (501e-6, 0.3311), (600e-6, 0.3311))
    # vs is 0.34 V when sampled and steps down 20% at 150 us
    vs = pwl(t, (0, 0.34), (150e-6, 0.34), (151e-6, 0.272), (600e-6, 0.272))
    vectors = {
        "sp": sources, "v(vout)": vout, "hn": hn, "v(vs)": vs,
        "v(en)": logic(t, 10e-6),
        "v(track)": logic(t, 15e-6, 100e-6),
        "v(hold)": logic(t, 101e-6),
        "v(ready)": logic(t, 350e-6),
    }
    return {"hold.dat": ("time", t, vectors)}


def droop_case(stop=1.5e-3):
    t = time_grid(stop, 2e-6, *ramp_knots(10e-6, 190e-6, 200e-6), 700e-6, 1.2e-3)
    vout = pwl(t, (0, 0.0), (100e-6, 0.31), (190e-6, 0.31), (200e-6, 0.30),
               (700e-6, 0.305), (1.2e-3, 0.2935), (1.5e-3, 0.25))
    vectors = {"v(vout)": vout, "v(en)": logic(t, 10e-6),
               "v(hold)": logic(t, 190e-6), "v(ready)": logic(t, 200e-6)}
    return {"droop.dat": ("time", t, vectors)}


def bulk_case(points=11, vg_middle_id=-10e-9):
    # pMOS-like signs; central differences of a quadratic are exact
    offsets = np.linspace(-0.05, 0.05, points)
    vg = 0.35 + offsets
    vb = 0.5 + offsets
    id_vg = vg_middle_id - 200e-9 * offsets + 3e-6 * offsets ** 2
    id_vb = -10e-9 + 50e-9 * offsets - 1e-6 * offsets ** 2
    return {"bulk_vb.dat": ("v-sweep", vb, {"id": id_vb}),
            "bulk_vg.dat": ("v-sweep", vg, {"id": id_vg})}


CASES = {
    "openloop": (openloop_case, "openloop.dat", "ix_i"),
    "supply": (supply_case, "supply.dat", "iib"),
    "cycle": (cycle_case, "cycle.dat", "v(ready)"),
    "hold": (hold_case, "hold.dat", "v(vs)"),
    "droop": (droop_case, "droop.dat", "v(ready)"),
    "bulk": (bulk_case, "bulk_vg.dat", "id"),
}


# openloop

def test_openloop_known_loop(tmp_path):
    write_case(tmp_path, openloop_case())
    got = figures("openloop", tmp_path)
    loop = two_pole(LOOP_T0, LOOP_F1, LOOP_F2)
    ugf = unity(loop)
    assert set(got) == {"dc_gain_db", "lf_flat_db", "gbw_khz",
                        "phase_margin_deg", "loop_ugf_khz", "gain_margin_db"}
    # two poles never reach -180 deg: the bound of the sweep's last point
    assert got["gain_margin_db"] == pytest.approx(
        -20 * math.log10(abs(loop(FREQUENCY[-1]))), abs=0.05)
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(abs(OL(0.01))), abs=1e-3)
    assert got["lf_flat_db"] == pytest.approx(
        20 * math.log10(abs(OL(0.01)) / abs(OL(0.1))), abs=1e-3)
    assert got["gbw_khz"] == pytest.approx(unity(OL) / 1e3, rel=2e-3)
    assert got["loop_ugf_khz"] == pytest.approx(ugf / 1e3, rel=2e-3)
    assert got["phase_margin_deg"] == pytest.approx(
        180 + math.degrees(np.angle(loop(ugf))), abs=0.1)


def test_openloop_phase_unwrapped_past_180(tmp_path):
    # three poles at 100 Hz: the phase is -252.8 deg at unity gain
    probe = loop_probe(FREQUENCY, t0=1000, f1=100, f2=100, poles=(2, 1))
    write_case(tmp_path, openloop_case(probe=probe))
    got = figures("openloop", tmp_path)
    ugf = 100 * math.sqrt(99)
    assert got["loop_ugf_khz"] == pytest.approx(ugf / 1e3, rel=2e-3)
    assert got["phase_margin_deg"] == pytest.approx(
        180 - 3 * math.degrees(math.atan(ugf / 100)), abs=0.1)
    # -180 deg at 100 tan(60 deg) Hz, where |T| = 1000 / 8: unstable
    assert got["gain_margin_db"] == pytest.approx(-20 * math.log10(1000 / 8), abs=0.05)


@pytest.mark.parametrize("t0, margin_db", [(2, 20 * math.log10(4)), (4, 20 * math.log10(2))])
def test_openloop_gain_margin(tmp_path, t0, margin_db):
    # three poles at 100 Hz: |T| falls to t0 / 8 where the phase is -180 deg
    probe = loop_probe(FREQUENCY, t0=t0, f1=100, f2=100, poles=(2, 1))
    write_case(tmp_path, openloop_case(probe=probe))
    got = figures("openloop", tmp_path)
    assert got["gain_margin_db"] == pytest.approx(margin_db, abs=0.05)


def test_openloop_first_unity_crossing(tmp_path):
    # dB is linear in log f between knots; a bump above 0 dB after the
    # first crossing must not move the answer
    knots = [(-2, 40), (-1, 40), (4.2, -3), (4.5, 3), (4.8, -10), (7, -40)]
    xs, ys = zip(*knots)

    def ol(f):
        return 10 ** (np.interp(np.log10(f), xs, ys) / 20)

    write_case(tmp_path, openloop_case(ol=ol))
    got = figures("openloop", tmp_path)
    assert got["gbw_khz"] == pytest.approx(10 ** (-1 + 5.2 * 40 / 43) / 1e3, rel=1e-5)
    assert got["lf_flat_db"] == pytest.approx(0, abs=1e-5)
    assert got["dc_gain_db"] == pytest.approx(40, abs=1e-5)


def test_openloop_refuses_positive_loop(tmp_path):
    probe = loop_probe(FREQUENCY, t0=-LOOP_T0)
    write_case(tmp_path, openloop_case(probe=probe))
    assert "loop gain" in refuses("openloop", tmp_path)


def test_openloop_refuses_missing_decade_point(tmp_path):
    files = openloop_case()
    scale_name, f, vectors = files["openloop.dat"]
    keep = ~np.isclose(f, 0.1, rtol=1e-9)
    files["openloop.dat"] = (scale_name, f[keep], {k: v[keep] for k, v in vectors.items()})
    write_case(tmp_path, files)
    assert "0.1 Hz" in refuses("openloop", tmp_path)


def test_openloop_refuses_sweep_short_of_unity(tmp_path):
    files = openloop_case()
    scale_name, f, vectors = files["openloop.dat"]
    keep = f <= 10
    files["openloop.dat"] = (scale_name, f[keep], {k: v[keep] for k, v in vectors.items()})
    write_case(tmp_path, files)
    assert "never falls through 1" in refuses("openloop", tmp_path)


def test_openloop_refuses_real_gain(tmp_path):
    files = openloop_case()
    files["openloop.dat"][2]["ol"] = np.abs(files["openloop.dat"][2]["ol"])
    write_case(tmp_path, files)
    assert "complex" in refuses("openloop", tmp_path)


def test_openloop_reads_given_path(tmp_path):
    data = tmp_path / "data"
    data.mkdir()
    write_case(data, openloop_case())
    got = figures("openloop", tmp_path, data / "openloop.dat")
    assert got["dc_gain_db"] == pytest.approx(20 * math.log10(abs(OL(0.01))), abs=1e-3)


# Tian probe through ngspice

def tian_parameters():
    values = {}
    for line in TIAN_DECK.read_text().splitlines():
        match = re.match(r"\.param\s+(\w+)\s*=\s*(\S+)", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def run_deck(folder, text):
    assert shutil.which("ngspice"), "ngspice is not installed"
    deck = folder / "figures_tian.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert (folder / "openloop.dat").is_file()


def tian_expected():
    p = tian_parameters()

    def first_stage(f):
        return p["gm1"] * p["r1"] / (1 + 2j * math.pi * f * p["r1"] * p["c1"])

    def loop(f):
        load = 1 / p["r2"] + 1 / p["rin"] + 2j * math.pi * f * p["c2"]
        return first_stage(f) * p["gm2"] / load

    def open_loop(f):
        return first_stage(f) * p["gm2"] / (1 / p["r2"] + 2j * math.pi * f * p["c2"])

    ugf = unity(loop)
    return {
        "phase_margin_deg": 180 + math.degrees(np.angle(loop(ugf))),
        "loop_ugf_khz": ugf / 1e3,
        "gbw_khz": unity(open_loop) / 1e3,
        "dc_gain_db": 20 * math.log10(abs(open_loop(0.01))),
    }


def test_tian_probe_in_ngspice(tmp_path):
    text = TIAN_DECK.read_text()
    assert "set num_threads=1" in text
    run_deck(tmp_path, text)
    got = figures("openloop", tmp_path)
    expected = tian_expected()
    assert 40 < expected["phase_margin_deg"] < 70
    assert got["phase_margin_deg"] == pytest.approx(expected["phase_margin_deg"], abs=1.0)
    assert got["loop_ugf_khz"] == pytest.approx(expected["loop_ugf_khz"], rel=0.01)
    assert got["gbw_khz"] == pytest.approx(expected["gbw_khz"], rel=0.01)
    assert got["dc_gain_db"] == pytest.approx(expected["dc_gain_db"], abs=0.05)


@pytest.mark.parametrize("wrong", [
    ("Vprobe out inn", "Vprobe inn out"),
    ("Iprobe 0 out", "Iprobe out 0"),
    ("Iprobe 0 out", "Iprobe 0 inn"),
], ids=["source-reversed", "current-reversed", "current-into-minus"])
def test_tian_probe_miswired_fails(tmp_path, wrong):
    text = TIAN_DECK.read_text()
    assert wrong[0] in text
    run_deck(tmp_path, text.replace(wrong[0], wrong[1]))
    result = run("openloop", tmp_path)
    if result.returncode == 0:
        got = parse(result.stdout)
        expected = tian_expected()
        assert (abs(got["phase_margin_deg"] - expected["phase_margin_deg"]) > 5
                or abs(got["loop_ugf_khz"] / expected["loop_ugf_khz"] - 1) > 0.1)


# supply

def test_supply_windows(tmp_path):
    write_case(tmp_path, supply_case())
    got = figures("supply", tmp_path)
    assert got["awake_nw"] == pytest.approx(0.5 * 700, rel=1e-4)
    assert got["sleep_na"] == pytest.approx(0.4, rel=1e-4)
    assert got["sleep_after_na"] == pytest.approx(1.0, rel=1e-4)
    assert got["sleep_forward_mv"] == pytest.approx(120, abs=1e-3)
    # vout 0.42 V and hn 0.38 V both under mid at 0.45 V
    assert got["sleep_mid_forward_mv"] == pytest.approx(-30, abs=1e-3)


def test_supply_sleep_state(tmp_path):
    write_case(tmp_path, supply_case())
    got = figures("supply", tmp_path)
    assert got["sleep_hn_mv"] == pytest.approx(380, abs=1e-3)
    assert got["sleep_mid_mv"] == pytest.approx(450, abs=1e-3)
    assert got["sleep_sp_mv"] == pytest.approx(500, abs=1e-3)
    assert got["sleep_vout_mv"] == pytest.approx(420, abs=1e-3)
    assert got["sleep_vg2_mv"] == pytest.approx(440, abs=1e-3)
    assert got["sleep_hn_junction_pa"] == pytest.approx(0.02, rel=1e-4)
    for name, value in SUPPLY_NODES.items():
        if name != "vg2":
            assert got[f"sleep_{name}_mv"] == pytest.approx(value * 1e3, abs=1e-3), name
    for name, (asleep, awake) in SUPPLY_CLAMPS.items():
        assert got[f"clamp_{name}_pa"] == pytest.approx(abs(asleep) * 1e12, rel=1e-4), name
    for name in ("sp", "vg1", "vg2", "ns", "nd", "n1"):
        assert got[f"awake_clamp_{name}_pa"] == pytest.approx(abs(SUPPLY_CLAMPS[name][1]) * 1e12,
                                                              rel=1e-4, abs=1e-9), name


@pytest.mark.parametrize("hn_peak, vout_peak, vg2_peak", [(0.12, 0.08, 0.06), (0.08, 0.12, 0.06),
                                                          (0.06, 0.08, -0.06)])
def test_supply_forward_takes_larger(tmp_path, hn_peak, vout_peak, vg2_peak):
    # in the last case vg2 at 0.56 V over hn at 0.44 V forward-biases MR2's drain junction by 120 mV
    write_case(tmp_path, supply_case(hn_peak, vout_peak, vg2_peak))
    expected = max(hn_peak, vout_peak, hn_peak - vg2_peak) * 1e3
    assert figures("supply", tmp_path)["sleep_forward_mv"] == pytest.approx(expected, abs=1e-3)


def test_supply_mid_forward(tmp_path):
    files = supply_case(vout_peak=0.0)
    write_case(tmp_path, files)
    # vout 0.5 V over mid 0.45 V
    assert figures("supply", tmp_path)["sleep_mid_forward_mv"] == pytest.approx(50, abs=1e-3)


def test_supply_branches(tmp_path):
    write_case(tmp_path, supply_case())
    got = figures("supply", tmp_path)
    assert got["bias_na"] == pytest.approx(20, rel=1e-4)
    assert got["input_na"] == pytest.approx(80, rel=1e-4)
    assert got["second_na"] == pytest.approx(60, rel=1e-4)
    assert got["m7_m8_na"] == pytest.approx(35, rel=1e-4)
    assert got["m9_m10_na"] == pytest.approx(265, rel=1e-4)
    assert got["sampler_na"] == pytest.approx(0.1, rel=1e-4)
    assert got["trim_na"] == pytest.approx(4.9, rel=1e-4)
    assert got["trim_nw"] == pytest.approx(0.5 * 4.9, rel=1e-4)


def test_supply_refuses_unsettled_sleep(tmp_path):
    write_case(tmp_path, supply_case(settled=False))
    assert "did not start settled" in refuses("supply", tmp_path)


@pytest.mark.parametrize("vector", ["i_m7_m8", "clamp_n1", "node_s10", "hn_junction", "mid"])
def test_supply_refuses_missing_vector(tmp_path, vector):
    files = supply_case()
    del files["supply.dat"][2][vector]
    write_case(tmp_path, files)
    assert vector in refuses("supply", tmp_path)


def test_supply_refuses_short_sleep(tmp_path):
    files = supply_case()
    t = files["supply.dat"][1]
    files["supply.dat"][2]["v(en)"] = logic(t, 8e-6, SUPPLY_FALL)
    write_case(tmp_path, files)
    assert "sleep window" in refuses("supply", tmp_path)


def test_supply_refuses_short_after(tmp_path):
    files = supply_case()
    cut(files, "supply.dat", 315e-6)
    write_case(tmp_path, files)
    assert "window after sleep" in refuses("supply", tmp_path)


def test_supply_refuses_en_that_never_falls(tmp_path):
    files = supply_case()
    t = files["supply.dat"][1]
    files["supply.dat"][2]["v(en)"] = logic(t, SUPPLY_ON)
    write_case(tmp_path, files)
    assert "falling edge" in refuses("supply", tmp_path)


def test_supply_refuses_short_awake(tmp_path):
    files = supply_case()
    t = files["supply.dat"][1]
    files["supply.dat"][2]["v(en)"] = logic(t, SUPPLY_ON, 40e-6)
    write_case(tmp_path, files)
    assert "awake window" in refuses("supply", tmp_path)


# cycle

def test_cycle_late_small_excursion(tmp_path):
    write_case(tmp_path, cycle_case())
    got = figures("cycle", tmp_path)
    assert set(got) == {"settle_us", "ready_us", "ready_margin_us", "residue_mv"}
    # 0.3425 V at 100 us back to 0.34 V at 130 us leaves the band at 106 us
    assert got["settle_us"] == pytest.approx(86, abs=1e-3)
    assert got["ready_us"] == pytest.approx(100, abs=1e-3)
    assert got["ready_margin_us"] == pytest.approx(14, abs=1e-3)
    assert got["residue_mv"] == pytest.approx(-1.5, abs=1e-4)


def test_cycle_late_large_excursion(tmp_path):
    en = CYCLE_EN
    knots = [(0, 0.0), (en, 0.0), (50e-6, 0.3425), (70e-6, 0.34),
             (100e-6, 0.35), (130e-6, 0.34)]
    write_case(tmp_path, cycle_case(knots))
    got = figures("cycle", tmp_path)
    assert got["settle_us"] == pytest.approx(104, abs=1e-3)
    assert got["ready_margin_us"] == pytest.approx(-4, abs=1e-3)


def test_cycle_late_excursion_below(tmp_path):
    en = CYCLE_EN
    knots = [(0, 0.0), (en, 0.0), (60e-6, 0.35), (80e-6, 0.3405),
             (100e-6, 0.3375), (130e-6, 0.34)]
    write_case(tmp_path, cycle_case(knots))
    assert figures("cycle", tmp_path)["settle_us"] == pytest.approx(86, abs=1e-3)


def test_cycle_never_left_band(tmp_path):
    knots = [(0, 0.341), (100e-6, 0.3395), (200e-6, 0.34)]
    write_case(tmp_path, cycle_case(knots))
    got = figures("cycle", tmp_path)
    assert got["settle_us"] == 0
    assert got["ready_margin_us"] == pytest.approx(100, abs=1e-3)


def test_cycle_refuses_short_run(tmp_path):
    files = cycle_case()
    cut(files, "cycle.dat", 210e-6)
    write_case(tmp_path, files)
    refuses("cycle", tmp_path)


def test_cycle_refuses_ready_that_never_rises(tmp_path):
    files = cycle_case()
    files["cycle.dat"][2]["v(ready)"] = np.zeros(files["cycle.dat"][1].shape)
    write_case(tmp_path, files)
    assert "v(ready)" in refuses("cycle", tmp_path)


def test_cycle_refuses_en_high_from_start(tmp_path):
    files = cycle_case()
    files["cycle.dat"][2]["v(en)"] = np.full(files["cycle.dat"][1].shape, 1.2)
    write_case(tmp_path, files)
    assert "v(en)" in refuses("cycle", tmp_path)


# hold

def test_hold_error_and_forward(tmp_path):
    write_case(tmp_path, hold_case())
    got = figures("hold", tmp_path)
    assert set(got) == {"error_mv", "forward_mv"}
    # vout at 301 us is 0.3355 V against 0.34 V sampled
    assert got["error_mv"] == pytest.approx(-4.5, abs=1e-4)
    # from sp, not vdd: 0.478 - 0.29 V
    assert got["forward_mv"] == pytest.approx(188, abs=1e-3)


@pytest.mark.parametrize("hn_dip, vout_dip, expected", [
    (0.29, 0.33, 188), (0.36, 0.25, 228)])
def test_hold_forward_takes_larger(tmp_path, hn_dip, vout_dip, expected):
    write_case(tmp_path, hold_case(hn_dip, vout_dip))
    assert figures("hold", tmp_path)["forward_mv"] == pytest.approx(expected, abs=1e-3)


def test_hold_refuses_short_run(tmp_path):
    files = hold_case()
    cut(files, "hold.dat", 300e-6)
    write_case(tmp_path, files)
    refuses("hold", tmp_path)


def test_hold_refuses_track_that_never_falls(tmp_path):
    files = hold_case()
    t = files["hold.dat"][1]
    files["hold.dat"][2]["v(track)"] = logic(t, 15e-6)
    write_case(tmp_path, files)
    assert "v(track)" in refuses("hold", tmp_path)


# hold on the extracted macro

def macro_case(mid_offset=0.0):
    files = hold_case()
    _, t, vectors = files["hold.dat"]
    vectors["mid"] = vectors["hn"] + mid_offset
    return files


def test_macro_hold_gives_the_hold_figures(tmp_path):
    write_case(tmp_path, macro_case(-0.015))
    got = figures("macro_hold", tmp_path, tmp_path / "hold.dat")
    assert got == pytest.approx({"error_mv": -4.5, "forward_mv": 188}, abs=1e-3)


@pytest.mark.parametrize("offset", [0.025, -0.025, -0.36])
def test_macro_hold_refuses_a_mid_that_does_not_follow(tmp_path, offset):
    # -0.36 V is a node with nothing but its capacitor, at 0 V
    write_case(tmp_path, macro_case(offset))
    assert "mid" in refuses("macro_hold", tmp_path, tmp_path / "hold.dat")


def test_macro_hold_refuses_a_file_without_mid(tmp_path):
    write_case(tmp_path, hold_case())
    assert "mid" in refuses("macro_hold", tmp_path, tmp_path / "hold.dat")


# droop

def test_droop_over_one_millisecond(tmp_path):
    write_case(tmp_path, droop_case())
    got = figures("droop", tmp_path)
    assert got == {"droop_mv": pytest.approx(6.5, abs=1e-4)}


def test_droop_refuses_short_run(tmp_path):
    write_case(tmp_path, droop_case(stop=1.1e-3))
    refuses("droop", tmp_path)


# bulk

def test_bulk_slopes(tmp_path):
    write_case(tmp_path, bulk_case())
    got = figures("bulk", tmp_path)
    assert got["gmb_ua_v"] == pytest.approx(0.05, rel=1e-6)
    assert got["gm_ua_v"] == pytest.approx(0.2, rel=1e-6)
    assert got["eta"] == pytest.approx(0.25, rel=1e-6)
    assert got["id_na"] == pytest.approx(10, rel=1e-6)
    assert got["np"] == pytest.approx(10e-9 / (0.2e-6 * THERMAL_27), rel=1e-6)


def test_bulk_uses_temperature(tmp_path):
    write_case(tmp_path, bulk_case())
    got = figures("bulk", tmp_path, temp="70")
    assert got["np"] == pytest.approx(10e-9 / (0.2e-6 * THERMAL_70), rel=1e-6)


def test_bulk_reads_given_folder(tmp_path):
    data = tmp_path / "data"
    data.mkdir()
    write_case(data, bulk_case())
    assert figures("bulk", tmp_path, data)["gm_ua_v"] == pytest.approx(0.2, rel=1e-6)


def test_bulk_refuses_missing_temperature(tmp_path):
    write_case(tmp_path, bulk_case())
    assert "SIGNOFF_TEMP" in refuses("bulk", tmp_path, temp=None)


def test_bulk_refuses_even_sweep(tmp_path):
    write_case(tmp_path, bulk_case(points=10))
    assert "odd" in refuses("bulk", tmp_path)


def test_bulk_refuses_mismatched_operating_points(tmp_path):
    write_case(tmp_path, bulk_case(vg_middle_id=-12e-9))
    assert "differs" in refuses("bulk", tmp_path)


# bad input, every bench

@pytest.mark.parametrize("bench", CASES)
def test_refuses_missing_file(tmp_path, bench):
    build, name, _ = CASES[bench]
    write_case(tmp_path, build())
    (tmp_path / name).unlink()
    assert "no such file" in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", CASES)
def test_refuses_missing_column(tmp_path, bench):
    build, name, column = CASES[bench]
    files = build()
    files[name][2].pop(column)
    write_case(tmp_path, files)
    assert column in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", CASES)
def test_refuses_garbled_line(tmp_path, bench):
    build, name, _ = CASES[bench]
    write_case(tmp_path, build())
    line = garble(tmp_path / name, 1, "1.2.3")
    assert f"line {line}" in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", CASES)
def test_refuses_nan(tmp_path, bench):
    build, name, _ = CASES[bench]
    write_case(tmp_path, build())
    path = tmp_path / name
    lines = path.read_text().splitlines()
    fields = lines[3].split()
    fields[-1] = "nan"
    lines[3] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert "NaN" in refuses(bench, tmp_path)


@pytest.mark.parametrize("bench", ["supply", "openloop"])
def test_refuses_short_line(tmp_path, bench):
    build, name, _ = CASES[bench]
    write_case(tmp_path, build())
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert "fields" in refuses(bench, tmp_path)


def test_refuses_missing_header(tmp_path):
    write_case(tmp_path, droop_case())
    path = tmp_path / "droop.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert "header" in refuses("droop", tmp_path)


def test_refuses_unknown_bench(tmp_path):
    result = run("nonesuch", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# trim sweep

def write_sweep(folder, offset, codes=None, header="vdd sign magnitude offset"):
    """A trim_sweep.dat in the deck's order, offset(sign, magnitude) in volts."""
    if codes is None:
        codes = [(sign, magnitude) for sign in (0, 1) for magnitude in range(32)]
    lines = []
    for sign, magnitude in codes:
        lines.append(f" {header}")
        lines.append(f" 5.0e-01 {sign:.10e} {magnitude:.10e} {offset(sign, magnitude):.10e}")
    (folder / "trim_sweep.dat").write_text("\n".join(lines) + "\n")


def linear(step, zero=0.5e-3):
    return lambda sign, magnitude: zero + (-1 if sign else 1) * magnitude * step


def test_trim_sweep_linear(tmp_path):
    write_sweep(tmp_path, linear(0.9e-3))
    got = figures("trim_sweep", tmp_path)
    assert got["step_min_mv"] == pytest.approx(0.9, abs=1e-6)
    assert got["step_max_mv"] == pytest.approx(0.9, abs=1e-6)
    assert got["step_mean_mv"] == pytest.approx(0.9, abs=1e-6)
    assert got["range_down_mv"] == pytest.approx(27.9, abs=1e-6)
    assert got["range_up_mv"] == pytest.approx(27.9, abs=1e-6)
    assert got["zero_sign_step_mv"] == pytest.approx(0, abs=1e-9)
    assert got["code0_offset_mv"] == pytest.approx(0.5, abs=1e-9)


def test_trim_sweep_swapped_sign(tmp_path):
    # a code that lowers vout where it should raise it reads as negative steps
    write_sweep(tmp_path, linear(-0.9e-3))
    got = figures("trim_sweep", tmp_path)
    assert got["step_min_mv"] == pytest.approx(-0.9, abs=1e-6)
    assert got["range_up_mv"] == pytest.approx(-27.9, abs=1e-6)


@pytest.mark.parametrize("sign", [0, 1])
def test_trim_sweep_finds_odd_step_on_either_side(tmp_path, sign):
    # the step into magnitude 16 is 1.5 mV on one side only, and the step into 8 is 0.2 mV
    def offset(s, magnitude):
        value = magnitude * 0.9e-3 + (0.6e-3 if s == sign and magnitude >= 16 else 0)
        value -= 0.7e-3 if s == sign and magnitude >= 8 else 0
        return 0.5e-3 + (-1 if s else 1) * value
    write_sweep(tmp_path, offset)
    got = figures("trim_sweep", tmp_path)
    assert got["step_max_mv"] == pytest.approx(1.5, abs=1e-6)
    assert got["step_min_mv"] == pytest.approx(0.2, abs=1e-6)
    assert got["range_down_mv" if sign else "range_up_mv"] == pytest.approx(27.8, abs=1e-6)
    assert got["range_up_mv" if sign else "range_down_mv"] == pytest.approx(27.9, abs=1e-6)


def test_trim_sweep_zero_sign_step(tmp_path):
    # -0 sits 0.05 mV under +0, and the ranges are counted from +0
    write_sweep(tmp_path, lambda sign, magnitude: linear(0.9e-3)(sign, magnitude) - 5e-5 * sign)
    got = figures("trim_sweep", tmp_path)
    assert got["zero_sign_step_mv"] == pytest.approx(0.05, abs=1e-6)
    assert got["range_down_mv"] == pytest.approx(27.95, abs=1e-6)


def test_trim_sweep_refuses_missing_code(tmp_path):
    codes = [(sign, magnitude) for sign in (0, 1) for magnitude in range(32)][:-1]
    write_sweep(tmp_path, linear(0.9e-3), codes)
    assert "lines" in refuses("trim_sweep", tmp_path)


def test_trim_sweep_refuses_repeated_code(tmp_path):
    codes = [(sign, magnitude) for sign in (0, 1) for magnitude in range(32)]
    codes[5] = codes[4]
    write_sweep(tmp_path, linear(0.9e-3), codes)
    assert "twice" in refuses("trim_sweep", tmp_path)


def test_trim_sweep_refuses_garbled_header(tmp_path):
    write_sweep(tmp_path, linear(0.9e-3), header="vdd sign offset magnitude")
    assert "header" in refuses("trim_sweep", tmp_path)


def test_trim_sweep_refuses_missing_file(tmp_path):
    assert "no such file" in refuses("trim_sweep", tmp_path)
