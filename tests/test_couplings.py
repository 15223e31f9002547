"""Tests of layout/couplings.py on small extracted netlists."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import couplings  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "extracted" / "small.spice"


def test_known_couplings():
    found = couplings.couplings(CASE, "hn")
    assert found == pytest.approx({"vss": 2.5e-15, "vout": 5e-16, "xsampler_mid": 7.5e-15})


def test_net_in_either_place():
    # vout is first in one capacitor and second in the other
    assert couplings.couplings(CASE, "vout") == pytest.approx({"hn": 5e-16})
    assert couplings.couplings(CASE, "vdd") == pytest.approx({"vss": 9e-15})


def test_printed_order_and_total(capsys):
    assert couplings.main(["couplings.py", str(CASE), "hn"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "hn to xsampler_mid: 7.500 fF"
    assert lines[-1] == "hn wiring in all: 10.500 fF"


def test_missing_net_fails():
    with pytest.raises(couplings.NetlistError, match="no net"):
        couplings.couplings(CASE, "inp")


def test_missing_file_fails(tmp_path):
    with pytest.raises(couplings.NetlistError, match="no such file"):
        couplings.couplings(tmp_path / "none.spice", "hn")


@pytest.mark.parametrize("line", ["Cw9 hn vss", "Cw9 hn vss lots", "Cw9 hn vss 1e-15 extra"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "garbled.spice"
    path.write_text(CASE.read_text().replace(".ends small", f"{line}\n.ends small"))
    with pytest.raises(couplings.NetlistError):
        couplings.couplings(path, "hn")
    assert couplings.main(["couplings.py", str(path), "hn"]) == 1
