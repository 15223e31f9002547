#!/usr/bin/env python3
"""Layout of the abide-hold sampler as one flat cell `sampler`: sampler.py OUT.gds [PICTURE.png]."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

kit.load_pcells("sampler_pcells_")

import klayout.db as db  # noqa: E402
import rules  # noqa: E402

LAYERS, PIN, LABEL = kit.LAYERS, kit.PIN, kit.LABEL
WELL_VOLTS = 0.34  # reverse bias of the mid well at mid input

# switches: left edge of the first, column pitch, top of every channel (the gates leave upwards)
SWITCH_X = 1.0
SWITCH_PITCH = 2.0
SWITCH_TOP = 55.5
SWITCH_L = 0.5
# name: (left edge, w, net of the left strip, gate, net of the right strip)
SWITCHES = {
    "S1": (SWITCH_X, 14, "vin", "trackb", "mid"),
    "S2": (SWITCH_X + SWITCH_PITCH, 14, "mid", "trackb", "hn"),
    "Sd": (SWITCH_X + 2 * SWITCH_PITCH, 7, "hn", "trackd", "hn"),
    "S3": (SWITCH_X + 4.5 * SWITCH_PITCH, 4, "mid", "holdb", "vout"),
}
# The well tap stands beside Sd as S1 stands beside S2, as tall as Sd, so that S2 and Sd see the
# same neighbours: a mid strip on the far side and each other's hn strip.
TAP_X = SWITCH_X + 3 * SWITCH_PITCH
# gate tracks above the switches, y = SWITCH_TOP + 1.15 + 0.6 * index; the staircase keeps every
# stub clear of the tracks above it
GATE_TRACKS = {"holdb": 0, "trackd": 1, "trackb": 2}
STRIP_LEFT, STRIP_RIGHT, GATE_MIDDLE = 0.15, 1.03, 0.59  # of a 0.5 um long switch

# hold capacitor and the hn stack above its top edge
CAP_X, CAP_Y, CAP_SIDE = 0.6, 1.0, 36.5
HN_X = SWITCHES["Sd"][0] + GATE_MIDDLE
HN_Y = 40.5
TOP_VIA_Y = HN_Y - 1.0
VSS_TAB_X = 30.0

# gate drivers: nMOS channels at DRIVER_Y, pMOS (flipped, gate down) DRIVER_GAP above, one column each
DRIVER_X = 14.0
DRIVER_Y = SWITCH_TOP + 4.2
DRIVER_GAP = 2.0
DRIVER_PITCH = 2.4
# name, input, output; each output runs down to its gate track
DRIVERS = [("Mt", "track", "trackb"), ("Md", "trackb", "trackd"), ("Mh", "hold", "holdb")]

# rails and ports
PMOS_Y = DRIVER_Y + DRIVER_GAP
VDD_Y = PMOS_Y + 3.1  # rail centres
VSS_Y = PMOS_Y + 4.7
RAIL_WIDTH = 1.0
WIDTH = 39.4
HEIGHT = PMOS_Y + 6.5
VOUT_X = WIDTH - 0.7
PIN_SIZE = 0.6
PORTS = {"vdd": "left right", "vss": "left right", "vin": "top", "track": "top", "hold": "top", "hn": "bottom",
         "vout": "bottom"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("sampler")
pins = []  # (net, DBox)


def box(name, x1, y1, x2, y2, datatype=None):
    layer = LAYERS[name] if datatype is None else (LAYERS[name][0], datatype)
    top.shapes(layout.layer(*layer)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, trans, **params):
    return kit.place(layout, top, name, trans, **params)


def hline(name, x1, x2, y, width=0.3):
    box(name, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vline(name, x, y1, y2, width=0.3):
    box(name, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def stack(x, y, low, high, pad=0.5):
    """Vias from Metal`low` up to Metal`high` at one point, each metal with a square pad."""
    for level in range(low, high + 1):
        box(f"Metal{level}", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
        if level < high:
            cut(f"Via{level}", x, y)


def gate_head(x, y, down=False):
    """Poly contact of a gate at x whose poly ends at y, on the far side of the channel."""
    sign = -1 if down else 1
    box("GatPoly", x - 0.15, y + sign * 0.1, x + 0.15, y + sign * 0.5)
    box("Cont", x - 0.08, y + sign * 0.26, x + 0.08, y + sign * 0.42)
    box("Metal1", x - 0.15, y + sign * 0.19, x + 0.15, y + sign * 0.49)


def pin(net, x1, y1, x2, y2):
    """Drawn Metal3 with a pin shape and the port text on it."""
    box("Metal3", x1, y1, x2, y2)
    pins.append((net, db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def track_y(net):
    return SWITCH_TOP + 1.15 + 0.6 * GATE_TRACKS[net]


# T-switch and dummy, tops aligned
for name, (x, w, left, gate, right) in SWITCHES.items():
    pcell("pmos", db.DTrans(x, SWITCH_TOP - w), w=w, l=SWITCH_L, ng=1)
    gate_head(x + GATE_MIDDLE, SWITCH_TOP)
    vline("Metal1", x + GATE_MIDDLE, SWITCH_TOP + 0.34, track_y(gate))
pcell("ntap1", db.DTrans(TAP_X, SWITCH_TOP - 7), w=1, l=7)

# one mid well: S1 and S2 full height, the top half across Sd, the tap and S3
s1_x, s2_x, sd_x, s3_x = (SWITCHES[name][0] for name in ("S1", "S2", "Sd", "S3"))
box("NWell", s1_x - 0.31, SWITCH_TOP - 7.31, s3_x + 1.49, SWITCH_TOP + 0.31)
box("NWell", s1_x - 0.31, SWITCH_TOP - 14.31, s2_x + 1.49, SWITCH_TOP - 7.31)
mid_probe = (s1_x + 0.6, SWITCH_TOP - 10)

# gate tracks, from the leftmost gate of each net to its driver's column
driver_output_x = {output: DRIVER_X + DRIVER_PITCH * index + 0.66 for index, (_, _, output) in enumerate(DRIVERS)}
for net in GATE_TRACKS:
    first = min(x + GATE_MIDDLE for x, _, _, gate, _ in SWITCHES.values() if gate == net)
    hline("Metal1", first, driver_output_x[net], track_y(net))
    cut("Via1", driver_output_x[net], track_y(net))

# mid: S1 to S2 and the tap to S3 on Metal1 bars under the gate heads, the two joined on Metal2 above
bar_y = SWITCH_TOP - 0.5
mid_over_y = SWITCH_TOP + 2.95
hline("Metal1", s1_x + STRIP_RIGHT, s2_x + STRIP_LEFT, bar_y)
hline("Metal1", TAP_X + 0.5, s3_x + STRIP_LEFT, bar_y)
for x in (s1_x + 1.59, TAP_X + 0.5):
    cut("Via1", x, bar_y)
    vline("Metal2", x, bar_y, mid_over_y)
hline("Metal2", s1_x + 1.59, TAP_X + 0.5, mid_over_y)
top.shapes(layout.layer(LAYERS["Metal2"][0], LABEL)).insert(db.DText("mid", (s1_x + TAP_X) / 2 + 1, mid_over_y))

# vin: out of S1's left strip and up to its pin
vin_x = s1_x - 0.45
hline("Metal1", s1_x + STRIP_LEFT, vin_x, bar_y)
cut("Via1", vin_x, bar_y)

# hn: a bar under Sd joins its strips and S2's, then down under Sd to the stack above the capacitor
hn_bar_y = SWITCH_TOP - 7.5
for strip in (STRIP_LEFT, STRIP_RIGHT):
    box("Metal1", sd_x + strip - 0.08, hn_bar_y, sd_x + strip + 0.08, SWITCH_TOP - 7)
hline("Metal1", s2_x + STRIP_RIGHT, sd_x + STRIP_RIGHT, hn_bar_y)
vline("Metal1", HN_X, hn_bar_y, HN_Y)
stack(HN_X, HN_Y, 1, 5)

# hold capacitor: top plate to hn through TopVia1 onto a Metal5 island beside the bottom plate
pcell("cmim", db.DTrans(CAP_X, CAP_Y), w=CAP_SIDE, l=CAP_SIDE)
plate_top = CAP_Y + CAP_SIDE + 0.6
box("Metal5", HN_X - 0.8, TOP_VIA_Y - 0.6, HN_X + 0.8, HN_Y + 0.4)
cut("TopVia1", HN_X, TOP_VIA_Y, size=0.42)
box("TopMetal1", HN_X - 1.0, CAP_Y + CAP_SIDE - 1.0, HN_X + 1.0, TOP_VIA_Y + 0.7)

# hn to its pin, straight down under the bottom plate
vline("Metal3", HN_X, HN_Y, PIN_SIZE / 2, width=PIN_SIZE)
pin("hn", HN_X - PIN_SIZE / 2, 0, HN_X + PIN_SIZE / 2, PIN_SIZE)

# bottom plate to vss: a Metal5 tab on its top edge and a Metal4 drop from the rail
box("Metal5", VSS_TAB_X - 1.0, plate_top - 0.5, VSS_TAB_X + 1.0, plate_top + 1.5)
for dx in (-0.4, 0.4):
    for dy in (0.4, 1.0):
        cut("Via4", VSS_TAB_X + dx, plate_top + dy)
box("Metal4", VSS_TAB_X - 0.6, plate_top + 0.1, VSS_TAB_X + 0.6, VSS_Y + 0.3)
for dx in (-0.25, 0.25):
    cut("Via3", VSS_TAB_X + dx, VSS_Y)

# vout: from S3's right strip to the right edge, then down to its pin
vout_y = SWITCH_TOP - 2
hline("Metal1", s3_x + STRIP_RIGHT, VOUT_X, vout_y)
stack(VOUT_X, vout_y, 1, 3, pad=PIN_SIZE)
vline("Metal3", VOUT_X, vout_y, PIN_SIZE / 2, width=PIN_SIZE)
pin("vout", VOUT_X - PIN_SIZE / 2, 0, VOUT_X + PIN_SIZE / 2, PIN_SIZE)

# gate drivers: an inverter a column, nMOS over a substrate tie row, pMOS under a well tie row
tap_row_y = DRIVER_Y - 1.38
well_row_y = PMOS_Y + 1.1
pcell("ptap1", db.DTrans(DRIVER_X - 1.0, tap_row_y), w=8.0, l=0.78)
pcell("ntap1", db.DTrans(DRIVER_X - 1.0, well_row_y), w=7.0, l=0.78)
box("NWell", DRIVER_X - 1.3, PMOS_Y - 0.6, DRIVER_X + 6.3, well_row_y + 1.1)
input_y = DRIVER_Y + 1.25
for index, (name, source, output) in enumerate(DRIVERS):
    x = DRIVER_X + DRIVER_PITCH * index
    pcell("nmos", db.DTrans(x, DRIVER_Y), w=0.5, l=0.13, ng=1)
    pcell("pmos", db.DTrans(db.DTrans.M0, x, PMOS_Y + 0.5), w=0.5, l=0.13, ng=1)
    gate_head(x + 0.405, DRIVER_Y + 0.5)
    gate_head(x + 0.405, PMOS_Y, down=True)
    vline("Metal1", x + 0.405, DRIVER_Y + 0.84, PMOS_Y - 0.34)

    # sources to the tie rows, drains joined on Metal2 and down to the gate track
    box("Metal1", x + 0.07, tap_row_y + 0.4, x + 0.23, DRIVER_Y + 0.25)
    box("Metal1", x + 0.07, PMOS_Y + 0.25, x + 0.23, well_row_y + 0.4)
    for y in (DRIVER_Y + 0.25, PMOS_Y + 0.25):
        box("Metal1", x + 0.51, y - 0.15, x + 0.81, y + 0.15)
        cut("Via1", x + 0.66, y)
    vline("Metal2", x + 0.66, PMOS_Y + 0.25, track_y(output))

    # input: left of the column, then over to trackb or up to its pin
    hline("Metal1", x + 0.405, x - 0.6, input_y)
    cut("Via1", x - 0.6, input_y)
    if source in driver_output_x:
        hline("Metal2", x - 0.6, driver_output_x[source], input_y)
    else:
        vline("Metal2", x - 0.6, input_y, HEIGHT - 0.6)
        cut("Via2", x - 0.6, HEIGHT - 0.6)
        pin(source, x - 0.6 - PIN_SIZE / 2, HEIGHT - 0.75, x - 0.6 + PIN_SIZE / 2, HEIGHT)

# vin's riser, beside the drivers' inputs
vline("Metal2", vin_x, bar_y, HEIGHT - 0.6)
cut("Via2", vin_x, HEIGHT - 0.6)
pin("vin", vin_x - PIN_SIZE / 2, HEIGHT - 0.75, vin_x + PIN_SIZE / 2, HEIGHT)

# rails, with the well ties up to vdd and the substrate ties up to vss
for net, y in (("vdd", VDD_Y), ("vss", VSS_Y)):
    box("Metal3", 0, y - RAIL_WIDTH / 2, WIDTH, y + RAIL_WIDTH / 2)
    pin(net, 0, y - RAIL_WIDTH / 2, RAIL_WIDTH, y + RAIL_WIDTH / 2)
    pin(net, WIDTH - RAIL_WIDTH, y - RAIL_WIDTH / 2, WIDTH, y + RAIL_WIDTH / 2)
for x in (DRIVER_X + 1.8, DRIVER_X + 5.3):
    cut("Via1", x, well_row_y + 0.39)
    vline("Metal2", x, well_row_y + 0.39, VDD_Y)
    cut("Via2", x, VDD_Y)
vss_x = DRIVER_X + 6.6
cut("Via1", vss_x, tap_row_y + 0.39)
vline("Metal2", vss_x, tap_row_y + 0.39, VSS_Y)
cut("Via2", vss_x, VSS_Y)

top.flatten(True)

# The PCells name their devices and wells in text, and draw pin shapes of their own; only ours stay.
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype == PIN:
        top.shapes(index).clear()
    elif info.datatype != LABEL:
        top.shapes(index).clear(db.Shapes.STexts)
for net, area in pins:
    box("Metal3", area.left, area.bottom, area.right, area.top, datatype=PIN)
    top.shapes(layout.layer(LAYERS["Metal3"][0], PIN)).insert(db.DText(net, area.center().x, area.center().y))

# no fill over the capacitor, the switches and the hn wiring
rules.mark_no_fill(layout, top, [
    db.DBox(CAP_X - 0.6, CAP_Y - 0.6, CAP_X + CAP_SIDE + 0.6, plate_top),
    db.DBox(s1_x - 0.6, plate_top, s3_x + 1.8, SWITCH_TOP + 0.6),
])

# measured rules
failed = False
for rule, figure, limit, passed in rules.check(layout, top):
    print(f"{rule:<8} {figure:<50} limit {limit:<10} {'met' if passed else 'FAILED'}")
    failed |= not passed

# the mid well and its junction capacitance
wells = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
probe = db.DPoint(*mid_probe).to_itype(layout.dbu)
polygon = next(p for p in wells.each() if p.inside(probe))
area = polygon.area() * layout.dbu ** 2
perimeter = polygon.perimeter() * layout.dbu
farads = rules.well_junction_farads(area, perimeter, WELL_VOLTS)
print(f"well mid: area {area:.2f} um2, perimeter {perimeter:.2f} um, {farads * 1e15:.2f} fF at {WELL_VOLTS} V")

# densities against the kit's global ranges
print("\n".join(rules.density_lines(layout, top)))

# pins, each on the edge that its port is given
cell_box = top.dbbox()
print(f"{'pin':<6} {'layer':<6} {'edge':<6} {'x um':>8} {'y um':>8}")
for net, area in pins:
    edges = {"left": area.left <= cell_box.left, "right": area.right >= cell_box.right,
             "bottom": area.bottom <= cell_box.bottom, "top": area.top >= cell_box.top}
    edge = next((name for name, touches in edges.items() if touches), "none")
    placed = edge in PORTS[net].split() and min(area.width(), area.height()) >= 0.5
    print(f"{net:<6} {'30/2':<6} {edge:<6} {area.center().x:8.2f} {area.center().y:8.2f}"
          f"{'' if placed else '  FAILED, not at its edge'}")
    failed |= not placed
for net in PORTS:
    if not any(name == net for name, _ in pins):
        print(f"{net:<6} no pin FAILED")
        failed = True

print(f"cell sampler {cell_box.width():.2f} x {cell_box.height():.2f} um, {cell_box.area():.0f} um2")

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/sampler.gds")
out.parent.mkdir(parents=True, exist_ok=True)
rules.write(layout, out)

# picture of the GDS just written, when one is asked for
if len(sys.argv) > 2:
    kit.picture(out, sys.argv[2], 600, 1000)

sys.exit(1 if failed else 0)
