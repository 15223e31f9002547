#!/usr/bin/env python3
"""Layout of the abide-hold OTA core as one flat cell `ota`: ota.py OUT.gds [PICTURE.png]."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
os.environ["KLAYOUT_PATH"] = str(KIT)
sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
sys.path.insert(0, str(Path(__file__).resolve().parent))

# The PCell library writes every preprocessed PCell to a fixed name in tempfile.gettempdir() and
# deletes it after loading, so two builds at once can delete each other's file. We give every build
# its own folder to avoid that.
tempfile.tempdir = tempfile.mkdtemp(prefix="ota_pcells_")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library
import rules  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
LABEL = 25  # text purpose on every metal
PITCH = 0.6  # trunks and bus tracks, 0.3 um wires
BUS_Y = 24.0  # first bus track
WELL_VOLTS = 0.34  # reverse bias of the signal wells at mid input

# Routing: sources leave a column on one side, drains and gates on the other, each on a Metal1
# stub to a Metal2 trunk in the channel there. A column on either side of a channel has its own
# trunks, so stubs from the two sides never meet. Trunks of a net join on its Metal3 bus line.

# channels: first trunk x, then (net, side served); L serves the column on the left, R the one on the right
CHANNELS = {
    "cl0": (-1.8, [("vss", "R"), ("s12", "R"), ("ns_i", "R")]),
    "cr": (51.2, [("vbn", "L"), ("vbp", "L"), ("vg1", "L"), ("vg2", "L"), ("nd", "L"), ("n1", "L"),
                  ("vg1", "R"), ("n1", "R")]),
    "ch0": (4.8, [("vbn", "R"), ("vss", "R")]),
    "ch1": (7.8, [("en", "L"), ("enb_b", "L"), ("enh_b", "L"), ("vbn", "L"), ("ibias", "L"), ("s12", "L"),
                  ("ns_i", "L"), ("vdd", "R")]),
    "ch2": (15.0, [("en", "L"), ("enb_b", "L"), ("enh_b", "L"), ("vbp", "L"), ("vdd", "R")]),
    "chm": (25.6, [("vbp", "L"), ("n2", "L"), ("n2", "R"), ("vbp", "R")]),
    "ch3": (35.6, [("vdd", "L"), ("vdd", "R"), ("inn", "R"), ("inp", "R")]),
    "ch5": (68.6, [("vdd", "L"), ("vdd", "R")]),
    "ch6": (73.0, [("enb_o", "L"), ("en", "L"), ("enh_o", "L"), ("n7", "L"), ("out", "L"), ("out", "R"), ("n1", "R"),
                   ("n2", "R"), ("n7", "R"), ("s8", "R"), ("s10", "R"), ("ns_2", "R"), ("en", "R"),
                   ("enb_o", "R"), ("enh_o", "R")]),
    "ch7": (93.2, [("vss", "L"), ("s8", "L"), ("s10", "L"), ("ns_2", "L")]),
}

# bus tracks, y = BUS_Y + PITCH * track; nets on one track do not overlap
BUS = {"vss": 0, "vdd": 1, "en": 2, "vbn": 3, "n1": 3, "vbp": 4, "out": 4, "n2": 5, "s12": 6, "vg1": 6,
       "enb_o": 6, "ns_i": 7, "enh_o": 7, "enb_b": 8, "n7": 8, "enh_b": 9, "ns_2": 9, "s8": 10, "s10": 11}
PORTS = ["vdd", "vss", "ibias", "en", "inp", "inn", "out"]

# columns: x of the left end, first y, mirrored (sources right), device, n-well, row gap,
# channels left and right, rows (name, w, l, source, gate, drain); "ptap" rows are substrate ties
# and rows named "-" are dummies, every terminal on the net given
LONG = [("ptap",), ("-", 2, 50, "vss"), ("M11", 2, 50, "vss", "vbn", "vbn"), ("M12", 2, 50, "s12", "vbn", "vbp"),
        ("MC1", 2, 50, "ns_i", "vbn", "vg1"), ("MC2", 2, 50, "ns_i", "vbn", "vg2"), ("-", 2, 50, "vss"),
        ("ptap",), ("-", 2, 50, "vss"), ("M3A", 2, 50, "ns_i", "nd", "nd"), ("M4A", 2, 50, "ns_i", "nd", "n1"),
        ("M4B", 2, 50, "ns_i", "nd", "n1"), ("M3B", 2, 50, "ns_i", "nd", "nd"), ("-", 2, 50, "vss"), ("ptap",)]
COLUMNS = [
    # long nMOS: bias mirror, replica sinks, loads M3/M4 interdigitated
    (0.0, 0.0, False, "nmos", None, 1.0, "cl0", "cr", LONG),
    # bias and power-down switches
    (6.0, 42.0, False, "nmos", None, 1.0, "ch0", "ch1", [
        ("ptap",), ("Mi1n_b", 0.5, 0.13, "vss", "en", "enb_b"), ("Mi2n_b", 0.5, 0.13, "vss", "enb_b", "enh_b"),
        ("Moff1", 0.5, 0.13, "vss", "enb_b", "vbn"), ("Ms11", 1, 0.13, "vbn", "en", "ibias"),
        ("Ms12", 1, 0.13, "vss", "en", "s12"), ("Ms_i", 1, 0.13, "vss", "en", "ns_i"), ("ptap",)]),
    (14.0, 42.0, False, "pmos", "vdd", 1.0, "ch1", "ch2", [
        ("Mi1p_b", 0.5, 0.13, "vdd", "en", "enb_b"), ("Mi2p_b", 0.5, 0.13, "vdd", "enb_b", "enh_b"),
        ("Moff2", 0.5, 0.13, "vdd", "enh_b", "vbp")]),
    # pMOS current sources, M13 among the M5 units
    (19.4, 42.0, False, "pmos", "vdd", 1.0, "ch2", "chm", [
        ("-", 4, 5, "vdd"), ("M5A", 4, 5, "vdd", "vbp", "n2"), ("M5B", 4, 5, "vdd", "vbp", "n2"),
        ("M13", 4, 5, "vdd", "vbp", "vbp"), ("M5C", 4, 5, "vdd", "vbp", "n2"), ("-", 4, 5, "vdd")]),
    (28.0, 42.0, True, "pmos", "vdd", 1.0, "chm", "ch3", [
        ("-", 4, 5, "vdd"), ("M5D", 4, 5, "vdd", "vbp", "n2"), ("M5E", 4, 5, "vdd", "vbp", "n2"),
        ("M5F", 4, 5, "vdd", "vbp", "n2"), ("-", 4, 5, "vdd")]),
    # input pair: M2A and M2B about MR2, each in its own well, dummies outside
    (40.0, 42.0, False, "pmos", "rows", 2.5, "ch3", "cr", [
        ("-", 4, 10, "vdd"), ("M2A", 4, 10, "vdd", "vg2", "nd", "inn"), ("MR2", 2.67, 10, "vdd", "vg2", "vg2", "inp"),
        ("M2B", 4, 10, "vdd", "vg2", "nd", "inn"), ("-", 4, 10, "vdd")]),
    # M1A and M1B about MR1
    (55.9, 42.0, True, "pmos", "vdd", 1.0, "cr", "ch5", [
        ("-", 2, 10, "vdd"), ("M1A", 9.6, 10, "vdd", "vg1", "n1"), ("MR1", 6.4, 10, "vdd", "vg1", "vg1"),
        ("M1B", 9.6, 10, "vdd", "vg1", "n1"), ("-", 2, 10, "vdd")]),
    # output stage, M7 among the M9 units
    (71.3, 42.0, False, "pmos", "vdd", 1.0, "ch5", "ch6", [
        ("Mi1p_o", 0.5, 0.13, "vdd", "en", "enb_o"), ("Mi2p_o", 0.5, 0.13, "vdd", "enb_o", "enh_o"),
        ("Mpark", 1, 0.13, "vdd", "enh_o", "out"), ("-", 2, 0.5, "vdd"),
        *[(f"M9{unit}", 2, 0.5, "vdd", "n7", "out") for unit in "ABCD"], ("M7", 2, 0.5, "vdd", "n7", "n7"),
        *[(f"M9{unit}", 2, 0.5, "vdd", "n7", "out") for unit in "EFGH"], ("-", 2, 0.5, "vdd")]),
    # M6 among the M10 units, level shift and switches
    (82.0, 42.0, True, "nmos", None, 1.0, "ch6", "ch7", [
        ("ptap",), ("Mi1n_o", 0.5, 0.13, "vss", "en", "enb_o"), ("Mi2n_o", 0.5, 0.13, "vss", "enb_o", "enh_o"),
        ("Ms8", 1, 0.13, "vss", "en", "s8"), ("Ms10", 2, 0.13, "vss", "en", "s10"),
        ("Ms_2", 1, 0.13, "vss", "en", "ns_2"), ("M8", 1, 10, "s8", "n2", "n7"), ("ptap",),
        ("-", 1, 6.25, "vss"), ("M10A", 1, 6.25, "s10", "n1", "out"), ("M10B", 1, 6.25, "s10", "n1", "out"),
        ("M6", 1, 6.25, "ns_2", "n1", "n2"), ("M10C", 1, 6.25, "s10", "n1", "out"),
        ("M10D", 1, 6.25, "s10", "n1", "out"), ("-", 1, 6.25, "vss"), ("ptap",)]),
]

# compensation: MIM origin; top plates (TopMetal1) on n1, bottom plates (Metal5) to the bus through Metal4
CAPS = [("C_C1", 22, 58.0, 1.0, "out", 70.0, 23.0), ("C_C2", 8.5, 83.5, 1.0, "n2", 88.0, 9.5)]
N1_DROP = (81.75, 5.0)  # TopVia1 from the top-plate strap onto a Metal5 island between the plates

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ota")
trunks = {}  # (channel, index): y of everything attached
bus_anchors = {}  # net: x of trunks and Metal4 drops on its bus line
signal_wells = []  # (device, net, a point inside)


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, trans, **params):
    values = {key: str(value) if key == "ng" else f"{value:g}u" for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell.bbox().empty():
        raise SystemExit(f"the kit's {name} PCell drew nothing for {values}")
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def trunk(channel, side, net):
    start, entries = CHANNELS[channel]
    for index, (name, served) in enumerate(entries):
        if name == net and side == served:
            return index, start + PITCH * index
    raise KeyError(f"channel {channel} has no {net} trunk on side {side}")


def stub(channel, side, net, x, y):
    """Metal1 from x to the net's trunk at height y, and Via1 there."""
    index, trunk_x = trunk(channel, side, net)
    if any(abs(y - other) < 0.48 for other in trunks.get((channel, index), [])):  # 0.3 um stubs, 0.18 apart
        raise SystemExit(f"two stubs meet the {net} trunk of {channel} near y = {y:.2f}")
    far = trunk_x + 0.15 if trunk_x > x else trunk_x - 0.15
    box("Metal1", x, y - 0.15, far, y + 0.15)
    cut("Via1", trunk_x, y)
    trunks.setdefault((channel, index), []).append(y)


def draw_column(x, y, mirrored, device, well, gap, left, right, rows):
    source_side, drain_side = (right, "L") if mirrored else (left, "R"), (left, "R") if mirrored else (right, "L")
    span = max(row[2] + 0.68 for row in rows if row[0] != "ptap")
    first = y
    for row in rows:
        length = span if row[0] == "ptap" else row[2] + 0.68

        def at(u, length=length):
            return x + length - u if mirrored else x + u

        # substrate tie across the column
        if row[0] == "ptap":
            pcell("ptap1", db.DTrans(min(at(0), at(span)), y), w=span, l=0.78)
            stub(*source_side, "vss", at(0.5), y + 0.39)
            y += 0.78 + gap
            continue

        name, w, l, source = row[:4]
        gate, drain = row[4:6] if name != "-" else (source, source)
        trans = db.DTrans(db.DTrans.M90, at(0), y) if mirrored else db.DTrans(at(0), y)
        pcell(device, trans, w=w, l=l, ng=1)

        # gate contact above the channel, at the drain end (a dummy's at the source end)
        if l < 0.3:
            middle = 0.34 + l / 2
        else:
            middle = 0.49 if name == "-" else l + 0.19
        box("GatPoly", at(middle - 0.15), y + w + 0.1, at(middle + 0.15), y + w + 0.5)
        box("Cont", at(middle - 0.08), y + w + 0.26, at(middle + 0.08), y + w + 0.42)
        box("Metal1", at(middle - 0.15), y + w + 0.19, at(middle + 0.15), y + w + 0.49)

        # own well and tap, for the bulk-driven rows
        source_y = y + w / 2
        if well == "rows":
            net = row[6] if len(row) > 6 else "vdd"
            pcell("ntap1", db.DTrans(min(at(-1.3), at(-0.3)), y + 0.4), w=1, l=1)
            box("NWell", at(-1.54), y - 0.31, at(l + 0.99), y + w + 0.31)
            stub(*source_side, net, at(-0.38), y + 0.9)
            source_y = y + max(w / 2, 1.7)
            if net != "vdd":
                signal_wells.append((name, net, at(-0.8), y + 0.9))

        if name == "-":
            box("Metal1", at(0.07), y + w / 2 - 0.15, at(l + 0.61), y + w / 2 + 0.15)
            box("Metal1", at(0.07), y + w / 2 - 0.15, at(middle + 0.15), y + w + 0.49)
        else:
            stub(*drain_side, drain, at(l + 0.45), y + w / 2)
            stub(*drain_side, gate, at(middle - 0.15), y + w + 0.34)
        stub(*source_side, source, at(0.23), source_y)
        last_top = y + w
        y += w + gap

    # one well and one tap strip along the sources, for a column on vdd
    if well == "vdd":
        strip = x + span + 0.3 if mirrored else x - 1.3
        pcell("ntap1", db.DTrans(strip, first), w=1, l=last_top - first)
        box("NWell", x + span + 1.54 if mirrored else x - 1.54, first - 0.31,
            x - 0.31 if mirrored else x + span + 0.31, last_top + 0.31)


for column in COLUMNS:
    draw_column(*column)

# compensation capacitors
for name, side, x, y, bottom, drop_x, drop_y in CAPS:
    pcell("cmim", db.DTrans(x, y), w=side, l=side)
    cut("Via4", drop_x, drop_y)
    box("Metal4", drop_x - 0.15, drop_y - 0.15, drop_x + 0.15, BUS_Y + PITCH * BUS[bottom] + 0.15)
    bus_anchors.setdefault(bottom, []).append(("Via3", drop_x))
box("TopMetal1", 79.0, 3.5, 84.5, 6.5)
box("Metal5", 81.2, 4.0, 82.3, 6.0)
cut("TopVia1", *N1_DROP, size=0.42)
cut("Via4", *N1_DROP)
box("Metal4", N1_DROP[0] - 0.15, N1_DROP[1] - 0.15, N1_DROP[0] + 0.15, BUS_Y + PITCH * BUS["n1"] + 0.15)
bus_anchors.setdefault("n1", []).append(("Via3", N1_DROP[0]))

# trunks, and their bus taps
for (channel, index), heights in trunks.items():
    net, _ = CHANNELS[channel][1][index]
    trunk_x = CHANNELS[channel][0] + PITCH * index
    if net in BUS:
        heights.append(BUS_Y + PITCH * BUS[net])
        bus_anchors.setdefault(net, []).append(("Via2", trunk_x))
    low, high = min(heights) - 0.15, max(heights) + 0.15
    if high - low < 0.6:
        high = low + 0.6
    box("Metal2", trunk_x - 0.15, low, trunk_x + 0.15, high)
    if net in PORTS and net not in BUS:
        top.shapes(layout.layer(10, LABEL)).insert(db.DText(net, trunk_x, (low + high) / 2))

# bus lines
for net, anchors in bus_anchors.items():
    bus_y = BUS_Y + PITCH * BUS[net]
    xs = [anchor_x for _, anchor_x in anchors]
    box("Metal3", min(xs) - 0.15, bus_y - 0.15, max(max(xs), min(xs) + 1.5) + 0.15, bus_y + 0.15)
    for via, anchor_x in anchors:
        cut(via, anchor_x, bus_y)
        if via == "Via3":
            box("Metal4", anchor_x - 0.15, bus_y - 0.24, anchor_x + 0.15, bus_y + 0.24)
    if net in PORTS:
        top.shapes(layout.layer(30, LABEL)).insert(db.DText(net, min(xs), bus_y))

top.flatten(True)

# The PCells name their wells and devices in text on drawn layers, which extraction would read as nets.
for index in layout.layer_indexes():
    if layout.get_info(index).datatype != LABEL:
        top.shapes(index).clear(db.Shapes.STexts)

# measured rules
failed = False
for rule, figure, limit, passed in rules.check(layout, top):
    print(f"{rule:<8} {figure:<50} limit {limit:<10} {'met' if passed else 'FAILED'}")
    failed |= not passed
    if rule == "LU.b" and signal_wells:
        nets = {}
        for name, net, *_ in signal_wells:
            nets.setdefault(net, []).append(name)
        tied = ", ".join(f"{', '.join(names)} ({net})" for net, names in nets.items())
        print(f"{'':<8} n-wells tied to signals, not vdd: {tied}")

# signal wells and their junction capacitance
wells = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
for name, net, probe_x, probe_y in signal_wells:
    polygon = next(p for p in wells.each() if p.inside(db.DPoint(probe_x, probe_y).to_itype(layout.dbu)))
    area = polygon.area() * layout.dbu ** 2
    perimeter = polygon.perimeter() * layout.dbu
    farads = rules.well_junction_farads(area, perimeter, WELL_VOLTS)
    print(f"well {name} ({net}): area {area:.2f} um2, perimeter {perimeter:.2f} um, {farads * 1e15:.2f} fF at {WELL_VOLTS} V")

box_um = top.dbbox()
print(f"cell ota {box_um.width():.2f} x {box_um.height():.2f} um, {box_um.area():.0f} um2")

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds")
out.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(out))

# picture of the GDS just written, when one is asked for
if len(sys.argv) > 2:
    import klayout.lay as lay

    picture = Path(sys.argv[2])
    picture.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(out), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), 900, 800)

sys.exit(1 if failed else 0)
