"""Tests of layout/rules.py on small layouts drawn here."""

import math
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3 = (8, 0), (10, 0), (30, 0)


def write(path, boxes):
    """A one-cell GDS of (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def measured(path):
    layout, cell = rules.read(path)
    return {rule: (figure, met) for rule, figure, _, met in rules.check(layout, cell)}, layout, cell


def wide(path):
    layout, cell = rules.read(path)
    return {rule: (closest, violations) for rule, closest, violations in rules.wide_spacing(layout, cell)}


# LU.b

def test_tie_distance_known(tmp_path):
    # N+ from x = 0 to 1, tie from x = 13 to 14: the far edge of the N+ is 13 um away
    path = write(tmp_path / "tie.gds", [(ACTIV, 0, 0, 1, 1), (ACTIV, 13, 0, 14, 1), (PSD, 12.9, -0.1, 14.1, 1.1)])
    layout, cell = rules.read(path)
    reach, beyond = rules.farthest_from_ties(layout, cell)
    assert reach == pytest.approx(13.0, abs=0.06)
    assert beyond.is_empty()


def test_tie_too_far(tmp_path):
    path = write(tmp_path / "far.gds", [(ACTIV, 0, 0, 1, 1), (ACTIV, 25, 0, 26, 1), (PSD, 24.9, -0.1, 26.1, 1.1)])
    rows, layout, cell = measured(path)
    assert not rows["LU.b"][1]
    reach, _ = rules.farthest_from_ties(layout, cell)
    assert reach == pytest.approx(25.0, abs=0.06)


def test_tie_too_far_on_the_diagonal(tmp_path):
    # N+ corner 19 um from the tie corner in x and in y, 26.9 um; its far corner is 19.5 * sqrt(2) away
    path = write(tmp_path / "diagonal.gds", [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1),
                                             (ACTIV, 20, 20, 20.5, 20.5)])
    rows, layout, cell = measured(path)
    assert not rows["LU.b"][1]
    reach, beyond = rules.farthest_from_ties(layout, cell)
    assert reach == pytest.approx(19.5 * math.sqrt(2), abs=0.1)
    assert beyond.area() * layout.dbu ** 2 == pytest.approx(0.25)


def test_tie_within_reach_on_the_diagonal(tmp_path):
    # far corner 14 um off in x and in y, 19.8 um
    path = write(tmp_path / "diagonal_near.gds", [(ACTIV, 0, 0, 1, 1), (PSD, -0.1, -0.1, 1.1, 1.1),
                                                  (ACTIV, 14.5, 14.5, 15, 15)])
    rows, layout, cell = measured(path)
    assert rows["LU.b"][1]
    assert rules.farthest_from_ties(layout, cell)[0] == pytest.approx(14 * math.sqrt(2), abs=0.1)


def test_tie_ignores_nplus_in_well(tmp_path):
    # an n-well tap 30 um away needs no substrate tie, and a tie inside a well is none
    path = write(tmp_path / "well.gds", [(ACTIV, 0, 0, 1, 1), (ACTIV, 5, 0, 6, 1), (PSD, 4.9, -0.1, 6.1, 1.1),
                                         (ACTIV, 30, 0, 31, 1), (NWELL, 29, -1, 32, 2),
                                         (ACTIV, 40, 0, 41, 1), (PSD, 39.9, -0.1, 41.1, 1.1), (NWELL, 39, -1, 42, 2)])
    layout, cell = rules.read(path)
    reach, beyond = rules.farthest_from_ties(layout, cell)
    assert reach == pytest.approx(5.0, abs=0.06)
    assert beyond.is_empty()


def test_no_tie_at_all(tmp_path):
    path = write(tmp_path / "untied.gds", [(ACTIV, 0, 0, 1, 1)])
    layout, cell = rules.read(path)
    assert rules.farthest_from_ties(layout, cell)[0] == math.inf


# wide-metal spacing

def test_space_beside_wide_metal1_known(tmp_path):
    path = write(tmp_path / "m1.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.25, 0, 1.45, 3)])
    found = wide(path)
    assert found["M1.e"][0] == pytest.approx(0.25, abs=1e-6)
    assert found["M1.e"][1] == 0


def test_metal1_too_close_beside_wide(tmp_path):
    # 0.2 um meets the plain 0.18 um space but not the 0.22 um beside a wide line
    path = write(tmp_path / "m1_close.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.2, 0, 1.4, 3)])
    rows, *_ = measured(path)
    assert not rows["M1.e"][1]


def test_short_run_is_not_judged(tmp_path):
    path = write(tmp_path / "m1_short.gds", [(METAL1, 0, 0, 1, 5), (METAL1, 1.2, 0, 1.4, 0.8)])
    assert wide(path)["M1.e"][1] == 0


def test_narrow_lines_are_not_judged(tmp_path):
    path = write(tmp_path / "m1_narrow.gds", [(METAL1, 0, 0, 0.3, 5), (METAL1, 0.5, 0, 0.8, 5)])
    assert wide(path)["M1.e"] == (None, 0)


def test_metal2_too_close_beside_wide(tmp_path):
    path = write(tmp_path / "m2.gds", [(METAL2, 0, 0, 0.4, 5), (METAL2, 0.63, 0, 0.83, 5)])
    found = wide(path)
    assert found["M2.e"][0] == pytest.approx(0.23, abs=1e-6)
    assert found["M2.e"][1] > 0


def test_very_wide_metal3_needs_0_6(tmp_path):
    path = write(tmp_path / "m3.gds", [(METAL3, 0, 0, 12, 12), (METAL3, 12.5, 0, 12.8, 11)])
    rows, *_ = measured(path)
    assert rows["M3.e"][1]
    assert not rows["M3.f"][1]


# inputs

def test_missing_layout(tmp_path):
    with pytest.raises(rules.LayoutError):
        rules.read(tmp_path / "absent.gds")
    assert rules.main(["rules.py", str(tmp_path / "absent.gds")]) == 1


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    with pytest.raises(rules.LayoutError):
        rules.read(path)
    assert rules.main(["rules.py", str(path)]) == 1


# well junction

def test_well_junction_capacitance():
    assert rules.well_junction_farads(4.2 * 11.5, 2 * (4.2 + 11.5), 0.34) == pytest.approx(20.50e-15, abs=0.02e-15)
    assert rules.well_junction_farads(4.2 * 11.5, 2 * (4.2 + 11.5), 0.0) > rules.well_junction_farads(
        4.2 * 11.5, 2 * (4.2 + 11.5), 0.34)


# densities and the no-fill marking

def test_densities_known(tmp_path):
    # a 10 x 10 um cell: Metal1 over a quarter, Metal2 over a tenth, no-fill on the left half
    path = write(tmp_path / "density.gds", [(ACTIV, 0, 0, 10, 10), (METAL1, 0, 0, 5, 5), (METAL2, 0, 0, 1, 10),
                                           (METAL2, 0, 5, 1, 6)])
    layout, cell = rules.read(path)
    rules.mark_no_fill(layout, cell, [db.DBox(0, 0, 5, 10)])
    rows = {name: (drawn, marked) for name, drawn, marked, *_ in rules.densities(layout, cell)}
    assert rows["Activ"] == pytest.approx((100, 50))
    assert rows["Metal1"] == pytest.approx((25, 50))
    assert rows["Metal2"] == pytest.approx((10, 50))
    assert rows["Metal3"] == pytest.approx((0, 50))
    assert rows["TopMetal2"] == pytest.approx((0, 50))


def test_no_fill_layers(tmp_path):
    # metals on NoMetFiller only; Activ's marking leaves out the poly outside Activ, GatPoly's keeps it
    path = write(tmp_path / "marking.gds", [(ACTIV, 0, 0, 4, 4), ((5, 0), 1, -2, 2, 6)])
    layout, cell = rules.read(path)
    rules.mark_no_fill(layout, cell, [db.DBox(-1, -1, 5, 5)])
    marked = {layer: rules.shapes(layout, cell, layer).area() * layout.dbu ** 2
              for layer in [(1, 23), (5, 23), (160, 0), (8, 23), (30, 23), (126, 23)]}
    assert marked[(160, 0)] == pytest.approx(36)
    assert marked[(5, 23)] == pytest.approx(36)
    assert marked[(1, 23)] == pytest.approx(36 - 2)  # poly from y = -1 to 0 and 4 to 5
    assert marked[(8, 23)] == marked[(30, 23)] == marked[(126, 23)] == 0


def test_densities_of_an_empty_cell_fail(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("empty")
    with pytest.raises(rules.LayoutError):
        rules.densities(layout, cell)


def test_density_lines(tmp_path):
    path = write(tmp_path / "lines.gds", [(ACTIV, 0, 0, 10, 10), (METAL1, 0, 0, 5, 5)])
    layout, cell = rules.read(path)
    lines = rules.density_lines(layout, cell)
    assert lines[0] == "density Activ      drawn 100.0 %, no-fill   0.0 %, global 35 to 55 %"
    assert lines[1].endswith("global at least 15 %")
    assert lines[2].startswith("density Metal1     drawn  25.0 %")


def test_written_without_time_stamps(tmp_path):
    # BGNLIB (record type 0x0102) follows the 6-byte HEADER, and its 12 dates are all zero
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    rules.write(layout, tmp_path / "case.gds")
    data = (tmp_path / "case.gds").read_bytes()
    assert data[6:10] == bytes.fromhex("001c0102")
    assert data[10:34] == bytes(24)
