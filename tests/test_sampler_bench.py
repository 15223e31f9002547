"""benches/sampler.sp in ngspice on a stand-in sampler of ideal elements."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sampler.sp"
STANDIN = ROOT / "tests" / "cases" / "sampler_standin.spice"


def run(folder, body, standin=True):
    """The deck as signoff hands it over (title, corner parameters, cells, then the rest); its printed figures."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    title, rest = body.split("\n", 1)
    cells = f".include {STANDIN}\n" if standin else ""
    (folder / "run.sp").write_text(f"{title}\n.param vdd=0.5\n.param vdd_dig=1.2\n{cells}{rest}")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    printed = result.stdout + result.stderr
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}
    return figures, printed


def test_known_resistance_and_pedestal(tmp_path):
    figures, printed = run(tmp_path, DECK.read_text())
    assert figures["r_on_mohm"] == pytest.approx(1.0, rel=1e-3), printed
    assert figures["pedestal_mv"] == pytest.approx(-1.199, rel=0.02), printed


def test_the_resistance_follows_the_switch(tmp_path):
    text = DECK.read_text()
    standin = tmp_path / "standin.spice"
    standin.write_text(STANDIN.read_text().replace("ron=1meg", "ron=1.6meg"))
    figures, printed = run(tmp_path, text.replace("\n", f"\n.include {standin}\n", 1), standin=False)
    assert figures["r_on_mohm"] == pytest.approx(1.6, rel=1e-3), printed


def test_no_sampler_prints_no_figure(tmp_path):
    figures, printed = run(tmp_path, DECK.read_text(), standin=False)
    assert "r_on_mohm" not in figures and "pedestal_mv" not in figures, printed


def test_a_failed_measure_prints_no_pedestal(tmp_path):
    text = DECK.read_text()
    assert "tran 0.05u 40u" in text
    figures, printed = run(tmp_path, text.replace("tran 0.05u 40u", "tran 0.05u 30u"))
    assert "pedestal_mv" not in figures, printed
    assert "pedestal: a measure failed" in printed
