"""Pins and the trim ladder of the drawn OTA: a fresh build of layout/ota.py, and small layouts drawn here."""

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

METAL3, PIN, LABEL = 30, 2, 25
TRIM = [f"trim[{bit}]" for bit in range(5, -1, -1)]
EDGES = {"vdd": ("left", "right"), "vss": ("left", "right"), "ibias": ("left",), "en": ("left",),
         **{name: ("left",) for name in TRIM}, "inp": ("top",), "inn": ("top",), "out": ("top",)}
SMALLEST = 0.5  # um, each side of a pin shape


def touches(area, frame, edge):
    return {"left": area.left <= frame.left, "right": area.right >= frame.right,
            "top": area.top >= frame.top, "bottom": area.bottom <= frame.bottom}[edge]


def pin_problems(path, edges=EDGES):
    """Every way in which the GDS misses the pin plan, and the pins found {(name, edge): DBox}."""
    layout, cell = rules.read(path)
    frame = cell.dbbox()
    problems, found = [], {}

    # every pin-purpose shape, and every text of a port name
    pin_layer = layout.find_layer(METAL3, PIN)
    areas, labels = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if shape.is_text():
                if (info.layer, info.datatype) == (METAL3, PIN):
                    labels.append(shape.dtext)
                elif shape.dtext.string in edges:
                    problems.append(f"{shape.dtext.string} labelled on {info.layer}/{info.datatype}")
            elif info.datatype == PIN and index != pin_layer:
                problems.append(f"pin shape left on {info.layer}/{info.datatype} at {shape.dbbox()}")
            elif index == pin_layer:
                areas.append(shape.dbbox())

    # each pin shape carries one label and lies on drawn Metal3
    metal = rules.shapes(layout, cell, (METAL3, 0))
    named = []
    for area in areas:
        inside = [text.string for text in labels if area.contains(db.DPoint(text.x, text.y))]
        if len(inside) != 1:
            problems.append(f"pin shape at {area} carries {len(inside)} labels")
            continue
        if not (db.Region(area.to_itype(layout.dbu)) - metal).is_empty():
            problems.append(f"{inside[0]} pin at {area} is not all on Metal3")
        if min(area.width(), area.height()) < SMALLEST - 1e-9:
            problems.append(f"{inside[0]} pin at {area} is under {SMALLEST} um")
        named.append((inside[0], area))
    for text in labels:
        if not any(area.contains(db.DPoint(text.x, text.y)) for area in areas):
            problems.append(f"label {text.string} lies on no pin shape")

    # one pin for each port and edge, at that edge
    for name, sides in edges.items():
        for edge in sides:
            at_edge = [area for label, area in named if label == name and touches(area, frame, edge)]
            if len(at_edge) != 1:
                problems.append(f"{len(at_edge)} pins of {name} at the {edge} edge")
            else:
                found[(name, edge)] = at_edge[0]
    return problems, found


@pytest.fixture(scope="module")
def built(ota_gds):
    return ota_gds


def test_built_pins(built):
    path, _ = built
    problems, found = pin_problems(path)
    assert not problems, "\n".join(problems)

    # inp, inn and out left to right along one top edge, out right of the input column
    tops = [found[(name, "top")] for name in ("inp", "inn", "out")]
    assert tops[0].center().x < tops[1].center().x < tops[2].center().x
    assert len({area.top for area in tops}) == 1
    assert tops[2].center().x >= 65

    # the trim pins below en, each on a height of its own
    heights = sorted(found[(name, "left")].center().y for name in TRIM)
    assert heights[-1] < found[("en", "left")].bottom
    assert min(upper - lower for lower, upper in zip(heights, heights[1:])) >= 1.0


def test_built_rails(built):
    # a rail at least 1 um wide joins each rail's two pins across the cell
    path, _ = built
    layout, cell = rules.read(path)
    _, found = pin_problems(path)
    frame = cell.dbbox()
    core = rules.shapes(layout, cell, (METAL3, 0)).sized(-round(0.499 / layout.dbu))
    for name in ("vdd", "vss"):
        middle = found[(name, "left")].center()
        rail = [polygon for polygon in core.each() if polygon.inside(middle.to_itype(layout.dbu))]
        assert len(rail) == 1, f"no {name} rail 1 um wide at its left pin"
        assert rail[0].bbox().to_dtype(layout.dbu).width() >= frame.width() - 1.0


def test_built_prints_pins_and_densities(built):
    _, output = built
    for name in EDGES:
        assert any(line.split()[:2] == [name, "30/2"] for line in output.splitlines()), f"no {name} in the pin table"
    assert sum(line.startswith("density ") for line in output.splitlines()) == len(rules.DENSITY)
    checks = {line.split()[0]: line.split()[-1] for line in output.splitlines() if line.startswith(("input ", "ladder "))}
    assert checks == {"input": "met", "ladder": "met"}


# the trim ladder: 0.8/5 um gates, fourteen units and two dummies

def ladder_gates(layout, cell):
    """Boxes of every gate 5 um long and 0.8 um wide, bottom to top."""
    gates = rules.shapes(layout, cell, (5, 0)) & rules.shapes(layout, cell, (1, 0))
    found = [polygon.bbox().to_dtype(layout.dbu) for polygon in gates.each()]
    return sorted((area for area in found if abs(area.width() - 5.0) < 1e-3 and abs(area.height() - 0.8) < 1e-3),
                  key=lambda area: area.bottom)


def test_built_ladder(built):
    path, _ = built
    layout, cell = rules.read(path)
    gates = ladder_gates(layout, cell)
    assert len(gates) == 16

    # one column at one pitch, in one n-well, all of it marked against fill
    assert len({area.left for area in gates}) == 1
    assert {round(upper.bottom - lower.bottom, 3) for lower, upper in zip(gates, gates[1:])} == {1.8}
    column = db.DBox()
    for area in gates:
        column += area
    column_region = db.Region(column.to_itype(layout.dbu))
    wells = [polygon for polygon in rules.shapes(layout, cell, (31, 0)).each()
             if (db.Region(polygon) & column_region).area() > 0]
    assert len(wells) == 1 and (column_region - db.Region(wells[0])).is_empty()
    gate_region = db.Region()
    for area in gates:
        gate_region.insert(area.to_itype(layout.dbu))
    assert (gate_region - rules.shapes(layout, cell, (1, 23))).is_empty()
    assert (column_region - rules.shapes(layout, cell, (5, 23))).is_empty()

    # nothing above Metal1 over the column or a micron beside it
    around = db.Region(column.enlarged(1.0, 1.0).to_itype(layout.dbu))
    for layer in [(10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]:
        assert (rules.shapes(layout, cell, layer) & around).is_empty(), f"{layer} runs over the ladder"

    # more than 20 um left of the input column
    inputs = [area for area in (polygon.bbox().to_dtype(layout.dbu) for polygon in
                                (rules.shapes(layout, cell, (5, 0)) & rules.shapes(layout, cell, (1, 0))).each())
              if abs(area.width() - 10.0) < 1e-3]
    assert inputs and column.right < min(area.left for area in inputs) - 20


# small layouts with every pin drawn, then one broken

def plan(broken=None):
    """A 20 x 10 um cell with the OTA's pins; broken = (name, edge, change) moves or drops one pin."""
    pins = {("vdd", "left"): (0, 4, 1, 5), ("vdd", "right"): (19, 4, 20, 5), ("vss", "left"): (0, 2, 1, 3),
            ("vss", "right"): (19, 2, 20, 3), ("ibias", "left"): (0, 6, 0.6, 6.6), ("en", "left"): (0, 0, 0.6, 0.6),
            ("inp", "top"): (5, 9.4, 5.6, 10), ("inn", "top"): (7, 9.4, 7.6, 10), ("out", "top"): (15, 9.4, 15.6, 10)}
    for name, bottom in zip(TRIM, (0.8, 3.2, 5.2, 7.0, 7.8, 8.6)):
        pins[(name, "left")] = (0, bottom, 0.6, bottom + 0.6)
    if broken:
        name, edge, change = broken
        if change is None:
            del pins[(name, edge)]
        else:
            pins[(name, edge)] = change
    return pins


def write(path, pins, extra=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    cell.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 20, 10))
    for (name, _), corners in pins.items():
        area = db.DBox(*corners)
        cell.shapes(layout.layer(METAL3, 0)).insert(area)
        cell.shapes(layout.layer(METAL3, PIN)).insert(area)
        cell.shapes(layout.layer(METAL3, PIN)).insert(db.DText(name, area.center().x, area.center().y))
    for layer, shape in extra:
        cell.shapes(layout.layer(*layer)).insert(shape)
    layout.write(str(path))
    return path


def test_complete_plan_passes(tmp_path):
    problems, found = pin_problems(write(tmp_path / "good.gds", plan()))
    assert problems == []
    assert found[("out", "top")] == db.DBox(15, 9.4, 15.6, 10)


def test_missing_pin_fails(tmp_path):
    problems, _ = pin_problems(write(tmp_path / "missing.gds", plan(("inn", "top", None))))
    assert problems == ["0 pins of inn at the top edge"]


def test_missing_rail_end_fails(tmp_path):
    problems, _ = pin_problems(write(tmp_path / "rail.gds", plan(("vss", "right", None))))
    assert problems == ["0 pins of vss at the right edge"]


def test_pin_off_its_edge_fails(tmp_path):
    # ibias 0.1 um in from the left edge
    problems, _ = pin_problems(write(tmp_path / "off.gds", plan(("ibias", "left", (0.1, 6, 0.7, 6.6)))))
    assert problems == ["0 pins of ibias at the left edge"]


def test_trim_pin_missing_fails(tmp_path):
    # trim[3] dropped, and trim[4] labelled without its brackets
    pins = plan(("trim[3]", "left", None))
    pins[("trim4", "left")] = pins.pop(("trim[4]", "left"))
    problems, found = pin_problems(write(tmp_path / "trim.gds", pins))
    assert sorted(problems) == ["0 pins of trim[3] at the left edge", "0 pins of trim[4] at the left edge"]
    assert ("trim[5]", "left") in found


def test_pin_on_the_wrong_edge_fails(tmp_path):
    # out at the right edge, not the top
    problems, _ = pin_problems(write(tmp_path / "wrong.gds", plan(("out", "top", (19.4, 7, 20, 7.6)))))
    assert problems == ["0 pins of out at the top edge"]


def test_small_pin_fails(tmp_path):
    problems, _ = pin_problems(write(tmp_path / "small.gds", plan(("en", "left", (0, 0, 0.4, 0.6)))))
    assert problems == ["en pin at (0,0;0.4,0.6) is under 0.5 um"]


def test_stray_pin_shapes_fail(tmp_path):
    # a PCell's Metal1 pin, an unlabelled Metal3 pin shape and a label beside every pin
    extra = [((8, 2), db.DBox(3, 3, 4, 4)), ((METAL3, 0), db.DBox(10, 5, 11, 6)), ((METAL3, PIN), db.DBox(10, 5, 11, 6)),
             ((METAL3, PIN), db.DText("vss", 12, 5)), ((METAL3, LABEL), db.DText("out", 15, 5))]
    problems, _ = pin_problems(write(tmp_path / "stray.gds", plan(), extra))
    assert sorted(problems) == sorted(["pin shape left on 8/2 at (3,3;4,4)", "pin shape at (10,5;11,6) carries 0 labels",
                                       "label vss lies on no pin shape", "out labelled on 30/25"])


def test_missing_layout_fails(tmp_path):
    with pytest.raises(rules.LayoutError):
        pin_problems(tmp_path / "none.gds")
