#!/usr/bin/env python3
"""Hard macro abide_hold, the drawn ota and sampler placed and wired: abide_hold.py OTA.gds SAMPLER.gds OUT.gds [PICTURE.png]."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import klayout.db as db  # noqa: E402
import kit  # noqa: E402
import rules  # noqa: E402

LAYERS, PIN, LABEL = kit.LAYERS, kit.PIN, kit.LABEL
RAIL = 2.0  # rails along the bottom and straps up each side
SPACE = 1.0  # between them
MARGIN = 6.0  # from the inner strap or rail to a leaf
GAP = 7.0  # from the OTA's top edge to the sampler's bottom edge
VOUT_Y = 1.0  # bottom of the vout line above the OTA
TIE_Y = 4.0  # bottom of the vss line that ties hn's shields
LINE = 0.6  # width of those two lines
SHIELD = 0.6  # hn's centre to each shield's centre, as in the OTA
WIRE = 0.3  # hn and its shields, as the OTA's trunks
PIN_DEPTH = 1.0  # a pin shape at the macro's edge
LEFT_PORTS = ["en", "ibias", *(f"trim[{bit}]" for bit in range(5, -1, -1))]  # the OTA's, out to the left edge

layout = db.Layout()
layout.dbu = 0.001
macro = layout.create_cell("abide_hold")


def box(name, x1, y1, x2, y2, datatype=None):
    layer, purpose = LAYERS[name]
    area = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    macro.shapes(layout.layer(layer, purpose if datatype is None else datatype)).insert(area)
    return area


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def vias(name, area, pitch=0.5, size=0.19, margin=0.2):
    """An array of cuts over a DBox, kept margin inside its edges."""
    columns = max(1, int((area.width() - 2 * margin - size) / pitch) + 1)
    rows = max(1, int((area.height() - 2 * margin - size) / pitch) + 1)
    x0 = area.center().x - (columns - 1) * pitch / 2
    y0 = area.center().y - (rows - 1) * pitch / 2
    for column in range(columns):
        for row in range(rows):
            cut(name, x0 + column * pitch, y0 + row * pitch, size)


def read_leaf(path, name):
    """Read a leaf's GDS into the layout; its cell and its Metal3 pins as {port: [DBox]}."""
    try:
        _, source = rules.read(path)
    except rules.LayoutError as error:
        raise SystemExit(str(error)) from None
    if source.name != name:
        raise SystemExit(f"{path}: its cell is {source.name}, not {name}")
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    shapes = cell.shapes(layout.layer(LAYERS["Metal3"][0], PIN))
    areas = [shape.dbbox() for shape in shapes.each(db.Shapes.SBoxes | db.Shapes.SPolygons)]
    pins = {}
    for text in shapes.each(db.Shapes.STexts):
        point = db.DPoint(text.dtext.x, text.dtext.y)
        owners = [area for area in areas if area.contains(point)]
        if not owners:
            raise SystemExit(f"{path}: label {text.dtext.string} lies on no pin shape")
        pins.setdefault(text.dtext.string, []).extend(owners)
    return cell, pins


def pin(cell, pins, port, edge):
    """The one pin of a leaf's port on the given edge of the leaf."""
    frame = cell.dbbox()
    on = {"left": lambda a: abs(a.left - frame.left) < 1e-3, "right": lambda a: abs(a.right - frame.right) < 1e-3,
          "top": lambda a: abs(a.top - frame.top) < 1e-3, "bottom": lambda a: abs(a.bottom - frame.bottom) < 1e-3}
    found = [area for area in pins.get(port, []) if on[edge](area)]
    if len(found) != 1:
        raise SystemExit(f"{cell.name}: {len(found)} pins of {port} on its {edge} edge, expected one")
    return found[0]


if len(sys.argv) < 4:
    raise SystemExit("usage: abide_hold.py OTA.gds SAMPLER.gds OUT.gds [PICTURE.png]")
ota, ota_pins = read_leaf(sys.argv[1], "ota")
sampler, sampler_pins = read_leaf(sys.argv[2], "sampler")

# placement: the OTA above the rails and between the straps, the sampler above it with its hn
# pin straight over the OTA's inp pin
inner = 2 * RAIL + SPACE
ota_frame = ota.dbbox()
ota_at = db.DVector(inner + MARGIN - ota_frame.left, inner + MARGIN - ota_frame.bottom)
ota_top = ota_frame.top + ota_at.y


def ota_pin(port, edge):
    return pin(ota, ota_pins, port, edge).moved(ota_at)


inp = ota_pin("inp", "top")
sampler_frame = sampler.dbbox()
sampler_hn = pin(sampler, sampler_pins, "hn", "bottom")
sampler_at = db.DVector(inp.center().x - sampler_hn.center().x, ota_top + GAP - sampler_frame.bottom)
width = ota_frame.right + ota_at.x + MARGIN + inner
height = sampler_frame.top + sampler_at.y
if sampler_frame.left + sampler_at.x < inner + MARGIN or sampler_frame.right + sampler_at.x > width - inner - MARGIN:
    raise SystemExit("the sampler does not fit between the straps above the OTA")
macro.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(ota_at)))
macro.insert(db.DCellInstArray(sampler.cell_index(), db.DTrans(sampler_at)))


def sampler_pin(port, edge):
    return pin(sampler, sampler_pins, port, edge).moved(sampler_at)


# rails along the bottom and straps up both sides: vss outside, vdd inside
straps = {
    "vss": [(0, RAIL), (width - RAIL, width)],
    "vdd": [(RAIL + SPACE, inner), (width - inner, width - RAIL - SPACE)],
}
rails = {"vss": (0, RAIL), "vdd": (RAIL + SPACE, inner)}
for net in ("vss", "vdd"):
    low, high = rails[net]
    box("Metal3", 0, low, width, high)
    for left, right in straps[net]:
        box("Metal4", left, 0, right, height)
        vias("Via3", db.DBox(left, low, right, high))


def to_strap(area, net, side):
    """Metal3 from a leaf's rail pin out to its own strap on that side, with vias on the strap."""
    left, right = straps[net][0 if side == "left" else 1]
    if side == "left":
        box("Metal3", left, area.bottom, area.right, area.top)
    else:
        box("Metal3", area.left, area.bottom, right, area.top)
    vias("Via3", db.DBox(left, area.bottom, right, area.top))


for net in ("vss", "vdd"):
    for side in ("left", "right"):
        to_strap(ota_pin(net, side), net, side)
        to_strap(sampler_pin(net, side), net, side)

# hn: the OTA's Metal2 inp trunk and its two vss shields carry on up to the sampler; hn drops onto
# the sampler's hn pin through a Via2 there. The shields stop short of the sampler and meet a vss
# line that crosses over hn and runs to the left vss strap.
hn_x = inp.center().x
sampler_bottom = sampler_frame.bottom + sampler_at.y
box("Metal2", hn_x - WIRE / 2, ota_top - 0.1, hn_x + WIRE / 2, sampler_bottom + 0.45)
cut("Via2", hn_x, sampler_bottom + 0.3)
tie = db.DBox(straps["vss"][0][0], ota_top + TIE_Y, hn_x + SHIELD + 0.25, ota_top + TIE_Y + LINE)
box("Metal3", tie.left, tie.bottom, tie.right, tie.top)
vias("Via3", db.DBox(straps["vss"][0][0], tie.bottom, straps["vss"][0][1], tie.top))
for side in (-1, 1):
    x = hn_x + side * SHIELD
    box("Metal2", x - WIRE / 2, ota_top - 0.1, x + WIRE / 2, sampler_bottom - 0.6)
    cut("Via2", x, tie.center().y)
macro.shapes(layout.layer(LAYERS["Metal2"][0], LABEL)).insert(db.DText("hn", hn_x, ota_top + GAP / 2))

# vout: one Metal3 line above the OTA from inn past out to the right edge, and up to the sampler's vout
inn = ota_pin("inn", "top")
out = ota_pin("out", "top")
vout = sampler_pin("vout", "bottom")
if inn.left < hn_x + SHIELD - WIRE / 2:
    raise SystemExit("the vout line would run over hn")
line = db.DBox(inn.left, ota_top + VOUT_Y, width, ota_top + VOUT_Y + LINE)
box("Metal3", line.left, line.bottom, line.right, line.top)
for area in (inn, out):
    box("Metal3", area.left, area.top - 0.1, area.right, line.top)
box("Metal3", vout.left, line.bottom, vout.right, vout.bottom + 0.1)

# ports at the macro's edges
ports = []  # (port, edge, DBox)
for net in ("vss", "vdd"):
    low, high = rails[net]
    ports += [(net, "left", db.DBox(0, low, PIN_DEPTH, high)), (net, "right", db.DBox(width - PIN_DEPTH, low, width, high))]
for port in LEFT_PORTS:
    area = ota_pin(port, "left")
    box("Metal3", 0, area.bottom, area.right, area.top)
    ports.append((port, "left", db.DBox(0, area.bottom, PIN_DEPTH, area.top)))
for port in ("vin", "track", "hold"):
    area = sampler_pin(port, "top")
    if abs(area.top - height) > 1e-3:
        raise SystemExit(f"the sampler's {port} pin is not on the macro's top edge")
    ports.append((port, "top", area))
ports.append(("vout", "right", db.DBox(width - PIN_DEPTH, line.bottom, width, line.top)))

# no fill over hn's track between the leaves; the leaves carry their own marking
hn_track = db.DBox(hn_x - SHIELD - 1.0, ota_top, hn_x + SHIELD + 1.0, sampler_bottom)

macro.flatten(True)

# The leaves' pins are inner nets here, so their shapes and labels go; hn keeps its name by its
# Metal2 text, and every port of the IP gets its own pin.
for index in layout.layer_indexes():
    if layout.get_info(index).datatype == PIN:
        macro.shapes(index).clear()
for port, edge, area in ports:
    box("Metal3", area.left, area.bottom, area.right, area.top, datatype=PIN)
    macro.shapes(layout.layer(LAYERS["Metal3"][0], PIN)).insert(db.DText(port, area.center().x, area.center().y))
rules.mark_no_fill(layout, macro, [hn_track])

# measured rules and figures
failed = False
for rule, figure, limit, passed in rules.check(layout, macro):
    print(f"{rule:<8} {figure:<50} limit {limit:<10} {'met' if passed else 'FAILED'}")
    failed |= not passed
print("\n".join(rules.density_lines(layout, macro)))
print(f"{'pin':<8} {'layer':<6} {'edge':<6} {'x um':>8} {'y um':>8}")
for port, edge, area in ports:
    print(f"{port:<8} {'30/2':<6} {edge:<6} {area.center().x:8.2f} {area.center().y:8.2f}")
frame = macro.dbbox()
print(f"ota at ({ota_at.x:.2f}, {ota_at.y:.2f}), sampler at ({sampler_at.x:.2f}, {sampler_at.y:.2f})")
print(f"cell abide_hold {frame.width():.2f} x {frame.height():.2f} um, {frame.area():.0f} um2")
if abs(frame.left) > 1e-3 or abs(frame.bottom) > 1e-3:
    print("the macro's origin is not its lower left corner")
    failed = True

out_path = Path(sys.argv[3])
out_path.parent.mkdir(parents=True, exist_ok=True)
rules.write(layout, out_path)

# picture of the GDS just written, when one is asked for
if len(sys.argv) > 4:
    kit.picture(out_path, sys.argv[4], 700, 1000)

sys.exit(1 if failed else 0)
