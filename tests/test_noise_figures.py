"""Tests of the noise figures of benches/figures.py on synthetic .noise sweeps."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "figures.py"
BOLTZMANN = 1.380649e-23


def run(folder, *extra, temp="27"):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_TEMP"}
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, str(SCRIPT), "noise", *map(str, extra)],
                          cwd=folder, env=env, capture_output=True, text=True, timeout=60)


def figures(folder, *extra, **options):
    result = run(folder, *extra, **options)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"stray output line {line!r}"
        values[match[1]] = float(match[2])
    return values


def refuses(folder, *extra, **options):
    result = run(folder, *extra, **options)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    return result.stderr


def write_sweep(folder, f, density, hold_cap=2e-12, names=("frequency", "onoise_spectrum", "hold_cap")):
    capacitance = np.broadcast_to(np.asarray(hold_cap, dtype=float), np.shape(f))
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for row in zip(f, density, capacitance):
        lines.append("".join(f"{value: .10e} " for value in row))
    (folder / "noise.dat").write_text("\n".join(lines) + "\n")


def log_sweep(low=1.0, high=1e7, per_decade=20):
    decades = round(math.log10(high / low))
    return low * 10 ** (np.arange(decades * per_decade + 1) / per_decade)


def ktc_3sigma_mv(capacitance, celsius):
    return 3e3 * math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


# known spectra

def test_white_noise_over_band(tmp_path):
    f = log_sweep(10, 1e5)
    write_sweep(tmp_path, f, np.full(f.size, 1e-6))
    found = figures(tmp_path)
    expected = 3e3 * 1e-6 * math.sqrt(1e5 - 10)
    assert found["out_noise_est_3sigma_mv"] == pytest.approx(expected, rel=3e-3)
    assert found["band_low_hz"] == pytest.approx(10)
    assert found["band_high_hz"] == pytest.approx(1e5)


def test_single_pole_spectrum(tmp_path):
    f = log_sweep()
    corner = 30e3
    write_sweep(tmp_path, f, 2e-6 / np.sqrt(1 + (f / corner) ** 2))
    found = figures(tmp_path)
    power = (2e-6) ** 2 * corner * (math.atan(1e7 / corner) - math.atan(1 / corner))
    assert found["out_noise_est_3sigma_mv"] == pytest.approx(3e3 * math.sqrt(power), rel=3e-3)


def test_flicker_spectrum(tmp_path):
    f = log_sweep(1, 1e4)
    write_sweep(tmp_path, f, 1e-5 / np.sqrt(f))
    found = figures(tmp_path)
    assert found["out_noise_est_3sigma_mv"] == pytest.approx(3e3 * 1e-5 * math.sqrt(math.log(1e4)), rel=3e-3)


@pytest.mark.parametrize("celsius", ["0", "27", "70"])
def test_ktc_of_hold_cap(tmp_path, celsius):
    f = log_sweep()
    write_sweep(tmp_path, f, np.zeros(f.size), hold_cap=2e-12)
    found = figures(tmp_path, temp=celsius)
    assert found["ktc_noise_3sigma_mv"] == pytest.approx(ktc_3sigma_mv(2e-12, float(celsius)), rel=1e-4)
    assert found["hold_cap_pf"] == pytest.approx(2.0)
    assert found["out_noise_est_3sigma_mv"] == 0


def test_ktc_scales_with_capacitance(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.zeros(f.size), hold_cap=0.5e-12)
    found = figures(tmp_path)
    assert found["ktc_noise_3sigma_mv"] == pytest.approx(ktc_3sigma_mv(0.5e-12, 27), rel=1e-4)
    assert found["ktc_noise_3sigma_mv"] == pytest.approx(0.273, abs=1e-3)


def test_total_is_root_sum_square(tmp_path):
    f = log_sweep(10, 1e5)
    write_sweep(tmp_path, f, np.full(f.size, 1e-6), hold_cap=1e-12)
    found = figures(tmp_path)
    out, ktc = found["out_noise_est_3sigma_mv"], found["ktc_noise_3sigma_mv"]
    assert ktc == pytest.approx(ktc_3sigma_mv(1e-12, 27), rel=1e-4)
    assert found["total_noise_est_3sigma_mv"] == pytest.approx(math.hypot(out, ktc), rel=1e-5)


def test_reads_given_path(tmp_path):
    f = log_sweep(10, 1e5)
    write_sweep(tmp_path, f, np.full(f.size, 1e-6))
    elsewhere = tmp_path / "run"
    elsewhere.mkdir()
    found = figures(elsewhere, tmp_path / "noise.dat")
    assert found["out_noise_est_3sigma_mv"] == pytest.approx(3e3 * 1e-6 * math.sqrt(1e5 - 10), rel=3e-3)


# missing or garbled input

def test_refuses_missing_file(tmp_path):
    assert "no such file" in refuses(tmp_path)


def test_refuses_missing_temperature(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.full(f.size, 1e-6))
    assert "SIGNOFF_TEMP" in refuses(tmp_path, temp=None)


def test_refuses_garbled_temperature(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.full(f.size, 1e-6))
    assert "SIGNOFF_TEMP" in refuses(tmp_path, temp="warm")


def test_refuses_missing_capacitance(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.full(f.size, 1e-6), names=("frequency", "onoise_spectrum", "cap"))
    assert "hold_cap" in refuses(tmp_path)


def test_refuses_capacitance_that_moves(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.full(f.size, 1e-6), hold_cap=np.linspace(2e-12, 2.2e-12, f.size))
    assert "hold_cap" in refuses(tmp_path)


def test_refuses_negative_density(tmp_path):
    f = log_sweep()
    density = np.full(f.size, 1e-6)
    density[40] = -1e-6
    write_sweep(tmp_path, f, density)
    assert "negative" in refuses(tmp_path)


def test_refuses_time_scale(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.full(f.size, 1e-6), names=("time", "onoise_spectrum", "hold_cap"))
    assert "scale" in refuses(tmp_path)


def test_refuses_falling_frequency(tmp_path):
    f = log_sweep()[::-1]
    write_sweep(tmp_path, f, np.full(f.size, 1e-6))
    assert "increasing" in refuses(tmp_path)


def test_refuses_truncated_line(tmp_path):
    f = log_sweep()
    write_sweep(tmp_path, f, np.full(f.size, 1e-6))
    path = tmp_path / "noise.dat"
    path.write_text(path.read_text() + " 2.0e+07 1.0e-06\n")
    assert "fields" in refuses(tmp_path)
