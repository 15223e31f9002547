"""The hard macro built from fresh builds of the leaves: pins, hn's track, well capacitances."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT, build

TRIM = [f"trim[{bit}]" for bit in range(5, -1, -1)]
PORTS = {("vdd", "left"), ("vdd", "right"), ("vss", "left"), ("vss", "right"), ("ibias", "left"), ("en", "left"),
         *((name, "left") for name in TRIM), ("vin", "top"), ("track", "top"), ("hold", "top"), ("vout", "right")}
SIGNALS = [(10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]  # Metal2 to TopMetal1


@pytest.fixture(scope="module")
def macro(ota_gds, sampler_gds, tmp_path_factory):
    folder = tmp_path_factory.mktemp("macro")
    output = build(folder, "abide_hold.py", ota_gds[0], sampler_gds[0], folder / "abide_hold.gds",
                   folder / "abide_hold.png")
    layout = db.Layout()
    layout.read(str(folder / "abide_hold.gds"))
    assert [cell.name for cell in layout.top_cells()] == ["abide_hold"]
    return layout, layout.top_cells()[0], output, folder


def pins(layout, cell):
    """{(port, edge): DBox} of every pin shape with its label on Metal3."""
    frame = cell.dbbox()
    shapes = cell.shapes(layout.layer(30, 2))
    areas = [shape.dbbox() for shape in shapes.each(db.Shapes.SBoxes | db.Shapes.SPolygons)]
    found = {}
    for text in shapes.each(db.Shapes.STexts):
        area = next(area for area in areas if area.contains(db.DPoint(text.dtext.x, text.dtext.y)))
        for edge, touching in (("left", area.left <= frame.left), ("right", area.right >= frame.right),
                               ("top", area.top >= frame.top), ("bottom", area.bottom <= frame.bottom)):
            if touching:
                found[(text.dtext.string, edge)] = area
    return found, len(areas)


def test_every_port_at_its_edge(macro):
    layout, cell, _, _ = macro
    found, shapes = pins(layout, cell)
    assert PORTS <= set(found)  # vss's pins are at the bottom corners too
    assert {port for port, _ in found} == {port for port, _ in PORTS}
    assert shapes == len(PORTS), "pin shapes besides the ports' are left"
    assert cell.dbbox().left == 0 and cell.dbbox().bottom == 0


def macro_ports(path):
    """{port: (direction, use)} from the Makefile's MACRO_PORTS, continuation lines joined."""
    text = Path(path).read_text().replace("\\\n", " ")
    line = next((line for line in text.splitlines() if line.startswith("MACRO_PORTS :=")), None)
    if line is None:
        raise ValueError(f"{path}: no MACRO_PORTS")
    words = line.split(":=", 1)[1].split()
    if not words or len(words) % 3:
        raise ValueError(f"{path}: MACRO_PORTS is not in threes: {words}")
    return {name: (direction, use) for name, direction, use in zip(words[::3], words[1::3], words[2::3])}


def test_macro_ports_read(tmp_path):
    path = tmp_path / "Makefile"
    path.write_text("X := 1\nMACRO_PORTS := vdd inout power trim[5] \\\n\tinput signal\nY := 2\n")
    assert macro_ports(path) == {"vdd": ("inout", "power"), "trim[5]": ("input", "signal")}
    path.write_text("MACRO_PORTS := vdd inout power trim[5] input\n")
    with pytest.raises(ValueError, match="threes"):
        macro_ports(path)
    path.write_text("X := 1\n")
    with pytest.raises(ValueError, match="no MACRO_PORTS"):
        macro_ports(path)


def test_ports_of_the_netlist_and_the_lef():
    # The drawn netlist, and the Makefile's list from which the LEF takes each pin's direction,
    # name exactly the macro's ports.
    names = {port for port, _ in PORTS}
    subckt = next(line for line in (ROOT / "cells" / "abide_hold_drawn.spice").read_text().splitlines()
                  if line.startswith(".subckt abide_hold "))
    assert set(subckt.split()[2:]) == names
    listed = macro_ports(ROOT / "Makefile")
    assert set(listed) == names
    assert all(listed[name] == ("input", "signal") for name in TRIM)


def test_no_signal_over_hn_between_the_leaves(macro):
    # Over hn's Metal2 track, from the OTA's top edge to the sampler, only vss may run.
    layout, cell, output, _ = macro
    ota_y, sampler_y = (float(value) for value in re.search(r"ota at \(\S+, (\S+)\), sampler at \(\S+, (\S+)\)",
                                                               output).groups())
    assert sampler_y > ota_y
    texts = [shape.dtext for shape in cell.shapes(layout.layer(10, 25)).each(db.Shapes.STexts)
             if shape.dtext.string == "hn"]
    assert len(texts) == 1
    x = texts[0].x
    track = db.DBox(x - 0.15, texts[0].y - 2.5, x + 0.15, texts[0].y + 2.5)
    for layer in SIGNALS[1:]:
        over = db.Region(cell.begin_shapes_rec(layout.layer(*layer))) & db.Region(track.to_itype(layout.dbu))
        for polygon in over.each():
            # the one line that crosses is the vss tie of the shields, which runs to the left edge
            assert layer == (30, 0) and polygon.bbox().to_dtype(layout.dbu).height() <= 0.61


def test_prints_figures(macro):
    _, _, output, folder = macro
    for words in ("LU.b", "density Metal1", "cell abide_hold"):
        assert words in output
    assert "FAILED" not in output
    assert (folder / "abide_hold.png").stat().st_size > 0


def test_missing_leaf_fails(ota_gds, tmp_path):
    with pytest.raises(AssertionError, match="no such file"):
        build(tmp_path, "abide_hold.py", ota_gds[0], tmp_path / "none.gds", tmp_path / "abide_hold.gds")


def test_leaf_without_a_pin_fails(ota_gds, sampler_gds, tmp_path):
    layout = db.Layout()
    layout.read(str(sampler_gds[0]))
    cell = layout.top_cells()[0]
    shapes = cell.shapes(layout.layer(30, 2))
    for shape in list(shapes.each(db.Shapes.STexts)):
        if shape.dtext.string == "hn":
            shapes.erase(shape)
    layout.write(str(tmp_path / "sampler.gds"))
    with pytest.raises(AssertionError, match="0 pins of hn"):
        build(tmp_path, "abide_hold.py", ota_gds[0], tmp_path / "sampler.gds", tmp_path / "abide_hold.gds")


# Magic extracts no well capacitance, so the IP's netlist and the macro's bench carry each signal
# well's junction from the scripts' figures.

def well_figures(output):
    """{well name: fF} from the 'well NAME (NET): ... X fF at 0.34 V' lines of a layout script."""
    return {name: float(farads) for name, farads in re.findall(r"^well (\w+).*?([\d.]+) fF at", output, re.M)}


def carried(path, pattern):
    return {name: float(value) for name, value in re.findall(pattern, Path(path).read_text(), re.M)}


def test_well_capacitance_where_it_is_carried(ota_gds, sampler_gds):
    wells = {**well_figures(ota_gds[1]), **well_figures(sampler_gds[1])}
    expected = {"inp": wells["MR2"], "inn": wells["M2A"] + wells["M2B"], "mid": wells["mid"]}
    ip = carried(ROOT / "cells" / "abide_hold.spice", r"^Xwell_(\w+) \S+ vss cparasitic c=([\d.]+)f")
    bench = carried(ROOT / "benches" / "macro_hold.sp", r"^Cwell_(\w+) \S+ 0 ([\d.]+)f")
    assert ip == pytest.approx(expected, abs=0.051)
    assert bench == pytest.approx(expected, abs=0.051)


def test_well_figures_read_known_lines():
    output = "well M2A (inn): area 57.89 um2, perimeter 34.30 um, 22.22 fF at 0.34 V\n" \
             "well mid: area 108.90 um2, perimeter 50.84 um, 31.85 fF at 0.34 V\n"
    assert well_figures(output) == {"M2A": 22.22, "mid": 31.85}


def test_drawn_netlist_is_the_ip_without_its_wells():
    def body(name):
        lines = (ROOT / "cells" / name).read_text().splitlines()
        start = next(i for i, line in enumerate(lines) if line.startswith(".subckt abide_hold "))
        end = lines.index(".ends abide_hold")
        return [line.split("$")[0].strip() for line in lines[start:end] if line.strip() and not line.startswith("*")]

    simulated = body("abide_hold.spice")
    drawn = body("abide_hold_drawn.spice")
    assert [line for line in simulated if not line.startswith("Xwell_")] == drawn
    assert len(simulated) == len(drawn) + 3
