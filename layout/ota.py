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
BOTTOM, TOP = 0.0, 54.6  # first rows of the two blocks of columns
BUS_Y = 45.4  # first bus track, in the band between the blocks
WELL_VOLTS = 0.34  # reverse bias of the signal wells at mid input
LOGIC = {"en", "enb_b", "enb_i", "enb_s"}

# Routing: sources leave a column on one side, drains and gates on the other, each on a Metal1
# stub to a Metal2 trunk in the channel there. A column on either side of a channel has its own
# trunks, so stubs from the two sides never meet. Trunks of a net join on its Metal3 bus line,
# which runs in the band between the lower and the upper block, clear of every device.
# A gate on a logic net leaves on the source side, beside the rails, so that no logic trunk
# shares a channel with nd, n1, vg1 or vg2.

# channels: first trunk x, then (net, side served); L serves the column on the left, R the one on the right
CHANNELS = {
    "cl": (-4.2, [("en", "R"), ("enb_b", "R"), ("vbn", "R"), ("sp", "R"), ("ns", "R"), ("s12", "R"),
                  ("vss", "R")]),
    "cb": (1.4, [("enb_b", "L"), ("enb_i", "L"), ("enb_s", "L"), ("vbn", "L"), ("ibias", "L"), ("s12", "L"),
                 ("vdd", "R"), ("en", "R")]),
    "cb2": (9.2, [("enb_b", "L"), ("enb_i", "L"), ("enb_s", "L"), ("vbp", "L"), ("s12", "L"), ("vdd", "R")]),
    "chm": (20.4, [("vbp", "L"), ("n2", "L"), ("n2", "R"), ("vbp", "R")]),
    "ch3": (30.6, [("vdd", "L"), ("vdd", "R"), ("sp", "R"), ("inn", "R"), ("inp", "R")]),
    "cr": (51.2, [("vbn", "L"), ("vbp", "L"), ("vg1", "L"), ("vg2", "L"), ("nd", "L"), ("n1", "L"), ("vdd", "L"),
                  ("n1", "R"), ("vg1", "R"), ("nd", "R"), ("vg2", "R"), ("ns", "R"), ("sp", "R")]),
    "ch5": (71.6, [("sp", "L"), ("vdd", "L")]),
    "cs": (62.2, [("vss", "L"), ("enb_i", "L"), ("en", "L"), ("vdd", "L"), ("vdd", "R"), ("en", "R")]),
    "co": (72.8, [("n7", "L"), ("out", "L"), ("s8", "L"), ("s10", "L"), ("out", "R"), ("n1", "R"), ("n2", "R"),
                  ("n7", "R"), ("s8", "R"), ("s10", "R")]),
    "ce": (90.1, [("vss", "L"), ("s8", "L"), ("s10", "L"), ("en", "L"), ("enb_s", "L")]),
}

# bus tracks, y = BUS_Y + PITCH * track; nets on one track do not overlap. The logic lines are
# at the bottom of the band and the signal nodes at the top, with the rails and biases between.
BUS = {"en": 0, "enb_s": 1, "enb_i": 2, "vss": 3, "vdd": 4, "vbn": 5, "out": 5, "vbp": 6, "s8": 6, "ns": 7,
       "s10": 7, "sp": 8, "n2": 9, "enb_b": 10, "vg1": 10, "n7": 10, "s12": 11, "vg2": 11, "nd": 12, "n1": 13}
PORTS = ["vdd", "vss", "ibias", "en", "inp", "inn", "out"]

# columns: x of the left end, first y, mirrored (sources right), device, n-well, row gap,
# channels left and right, rows (name, w, l, source, gate, drain); "ptap" and "ntap" rows are ties
# across the column and rows named "-" are dummies, every terminal on the net given

# Every device on vbn is one 1/50 unit. The pairs M11, M12, MC1 and MC2 share one centroid, the
# sinks MC1 and MC2 in the middle, and each unit has a unit or a dummy of the same size on both sides.
VBN_UNITS = [
    ("-", 1, 50, "vss"),
    ("M11A", 1, 50, "vss", "vbn", "vbn"),
    ("M12A", 1, 50, "s12", "vbn", "vbp"),
    ("MC1A", 1, 50, "ns", "vbn", "vg1"),
    ("MC2A", 1, 50, "ns", "vbn", "vg2"),
    ("MC2B", 1, 50, "ns", "vbn", "vg2"),
    ("MC1B", 1, 50, "ns", "vbn", "vg1"),
    ("M12B", 1, 50, "s12", "vbn", "vbp"),
    ("M11B", 1, 50, "vss", "vbn", "vbn"),
    ("-", 1, 50, "vss"),
]
LOADS = [("-", 2, 50, "vss"), ("M3A", 2, 50, "vss", "nd", "nd"), ("M4A", 2, 50, "vss", "nd", "n1"),
         ("M4B", 2, 50, "vss", "nd", "n1"), ("M3B", 2, 50, "vss", "nd", "nd"), ("-", 2, 50, "vss")]
COLUMNS = [
    # lower block: long nMOS, the vbn units and the loads M3/M4 interdigitated
    (0.0, BOTTOM, False, "nmos", None, 1.0, "cl", "cr", [
        ("ptap",), *VBN_UNITS, ("ptap",), *LOADS, ("ptap",), ("Msp", 1, 50, "sp", "en", "vdd")]),
    # input-stage switch and clamps, the nd and n1 clamps alike between dummies, 9 um or more from any well
    (59.2, BOTTOM, True, "nmos", None, 1.0, "cr", "cs", [
        ("ptap",), ("Ms", 1, 0.13, "vss", "en", "ns"), ("ptap",), ("-", 0.5, 0.13, "vss"),
        ("Mcl_nd", 0.5, 0.13, "vss", "enb_i", "nd"), ("Mcl_n1", 0.5, 0.13, "vss", "enb_i", "n1"),
        ("-", 0.5, 0.13, "vss"), ("ptap",)]),
    (59.2, 20.0, True, "pmos", "vdd", 1.0, "cr", "cs", [
        ("ntap",), ("Mcl_sp", 0.5, 0.13, "vdd", "en", "sp"), ("Mcl_vg1", 0.5, 0.13, "vdd", "en", "vg1"),
        ("Mcl_vg2", 0.5, 0.13, "vdd", "en", "vg2"), ("Mcl_ns", 0.5, 0.13, "vdd", "en", "ns")]),
    # output stage, M7 among the M9 units
    (71.0, BOTTOM, False, "pmos", "vdd", 1.0, "cs", "co", [
        ("ntap",), ("Mpark", 1, 0.13, "vdd", "en", "out"), ("Mcl_n7", 0.5, 0.13, "vdd", "en", "n7"),
        ("Mcl_s8", 0.5, 0.13, "vdd", "en", "s8"), ("Mcl_s10", 0.5, 0.13, "vdd", "en", "s10"), ("-", 2, 0.5, "vdd"),
        *[(f"M9{unit}", 2, 0.5, "vdd", "n7", "out") for unit in "ABCD"], ("M7", 2, 0.5, "vdd", "n7", "n7"),
        *[(f"M9{unit}", 2, 0.5, "vdd", "n7", "out") for unit in "EFGH"], ("-", 2, 0.5, "vdd")]),
    # M6 among the M10 units, level shift and switches
    (78.8, BOTTOM, True, "nmos", None, 1.0, "co", "ce", [
        ("ptap",), ("Mcl_n2", 0.5, 0.13, "vss", "enb_s", "n2"), ("Ms8", 1, 0.13, "vss", "en", "s8"),
        ("Ms10", 2, 0.13, "vss", "en", "s10"), ("M8", 1, 10, "s8", "n2", "n7"), ("ptap",),
        ("-", 1, 6.25, "vss"), ("M10A", 1, 6.25, "s10", "n1", "out"), ("M10B", 1, 6.25, "s10", "n1", "out"),
        ("M6", 1, 6.25, "vss", "n1", "n2"), ("M10C", 1, 6.25, "s10", "n1", "out"),
        ("M10D", 1, 6.25, "s10", "n1", "out"), ("-", 1, 6.25, "vss"), ("ptap",)]),
    # upper block: inverters of the three blocks, bias clamps and switches
    (0.0, TOP, False, "nmos", None, 1.0, "cl", "cb", [
        ("ptap",), ("Mi1n_b", 0.5, 0.13, "vss", "en", "enb_b"), ("Mi1n_i", 0.5, 0.13, "vss", "en", "enb_i"),
        ("Mi1n_s", 0.5, 0.13, "vss", "en", "enb_s"), ("Mcl_vbn", 0.5, 0.13, "vss", "enb_b", "vbn"),
        ("Mcl_ib", 0.5, 0.13, "vss", "enb_b", "ibias"), ("Ms11", 1, 0.13, "vbn", "en", "ibias"),
        ("Ms12", 1, 0.13, "vss", "en", "s12"), ("ptap",)]),
    (7.6, TOP, False, "pmos", "vdd", 1.0, "cb", "cb2", [
        ("ntap",), ("Mi1p_b", 0.5, 0.13, "vdd", "en", "enb_b"), ("Mi1p_i", 0.5, 0.13, "vdd", "en", "enb_i"),
        ("Mi1p_s", 0.5, 0.13, "vdd", "en", "enb_s"), ("Mcl_vbp", 0.5, 0.13, "vdd", "en", "vbp"),
        ("Mcl_s12", 0.5, 0.13, "vdd", "en", "s12")]),
    # pMOS current sources, M13 among the M5 units
    (14.2, TOP, False, "pmos", "vdd", 1.0, "cb2", "chm", [
        ("-", 4, 5, "vdd"), ("M5A", 4, 5, "vdd", "vbp", "n2"), ("M5B", 4, 5, "vdd", "vbp", "n2"),
        ("M13", 4, 5, "vdd", "vbp", "vbp"), ("M5C", 4, 5, "vdd", "vbp", "n2"), ("-", 4, 5, "vdd")]),
    (22.8, TOP, True, "pmos", "vdd", 1.0, "chm", "ch3", [
        ("-", 4, 5, "vdd"), ("M5D", 4, 5, "vdd", "vbp", "n2"), ("M5E", 4, 5, "vdd", "vbp", "n2"),
        ("M5F", 4, 5, "vdd", "vbp", "n2"), ("-", 4, 5, "vdd")]),
    # input pair: M2A and M2B about MR2, each in its own well, dummies outside
    (40.0, TOP, False, "pmos", "rows", 2.5, "ch3", "cr", [
        ("-", 4, 10, "vdd"), ("M2A", 4, 10, "sp", "vg2", "nd", "inn"), ("MR2", 2.67, 10, "sp", "vg2", "vg2", "inp"),
        ("M2B", 4, 10, "sp", "vg2", "nd", "inn"), ("-", 4, 10, "vdd")]),
    # M1A and M1B about MR1, with well taps beside the dummies only
    (59.0, TOP, True, "pmos", "vdd", 1.0, "cr", "ch5", [
        ("-", 2, 10, "vdd"), ("M1A", 9.6, 10, "sp", "vg1", "n1"), ("MR1", 6.4, 10, "sp", "vg1", "vg1"),
        ("M1B", 9.6, 10, "sp", "vg1", "n1"), ("-", 2, 10, "vdd")]),
]

# compensation, C_C2 below C_C1: MIM origin, bottom plate (Metal5) net, and the Via4 on the plate's
# lower edge where its Metal4 drop to the bus starts. The top plates (TopMetal1) are on n1.
CAP_X = 73.0
CAPS = [("C_C2", 8.5, CAP_X, TOP, "n2", CAP_X + 4.25, TOP),
        ("C_C1", 22, CAP_X, TOP + 10.5, "out", CAP_X + 18.0, TOP + 10.5)]
N1_DROP = (CAP_X + 10.25, TOP + 5.0)  # TopVia1 from the top-plate strap onto a Metal5 island beside C_C2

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


def drop(x, y, net):
    """Metal4 from a Via4 at (x, y) down to the net's bus line."""
    bus_y = BUS_Y + PITCH * BUS[net]
    cut("Via4", x, y)
    box("Metal4", x - 0.15, y + 0.15, x + 0.15, bus_y - 0.15)
    bus_anchors.setdefault(net, []).append(("Via3", x))


def draw_column(x, y, mirrored, device, well, gap, left, right, rows):
    source_side, drain_side = (right, "L") if mirrored else (left, "R"), (left, "R") if mirrored else (right, "L")
    span = max(row[2] + 0.68 for row in rows if len(row) > 1)
    strip_x = x + span + 0.3 if mirrored else x - 1.3
    first = y
    run = None  # first y and top of the rows beside the next tap strip
    for row in rows:
        length = span if len(row) == 1 else row[2] + 0.68

        def at(u, length=length):
            return x + length - u if mirrored else x + u

        # substrate tie across the column, or well tie across the column and its strip
        if row[0] == "ptap":
            pcell("ptap1", db.DTrans(min(at(0), at(span)), y), w=span, l=0.78)
        if row[0] == "ntap":
            pcell("ntap1", db.DTrans(min(x, strip_x), y), w=span + 1.3, l=0.78)
        if len(row) == 1:
            stub(*source_side, "vss" if row[0] == "ptap" else "vdd", at(0.5), y + 0.39)
            last_top = y + 0.78
            y += 0.78 + gap
            continue

        name, w, l, source = row[:4]
        gate, drain = row[4:6] if name != "-" else (source, source)
        trans = db.DTrans(db.DTrans.M90, at(0), y) if mirrored else db.DTrans(at(0), y)
        pcell(device, trans, w=w, l=l, ng=1)

        # gate contact above the channel, at the drain end (a dummy's or a logic gate's at the source end)
        gate_side = source_side if gate in LOGIC else drain_side
        if l < 0.3:
            middle = 0.34 + l / 2
        else:
            middle = 0.49 if name == "-" or gate_side == source_side else l + 0.19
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

        # A tap strip in a well on vdd runs only beside rows whose sources are on vdd and whose
        # gates leave on the other side, because every stub on the source side crosses it.
        if well == "vdd":
            if source == "vdd" and gate_side == drain_side:
                run = (run[0] if run else y, y + w)
            elif run:
                pcell("ntap1", db.DTrans(strip_x, run[0]), w=1, l=run[1] - run[0])
                run = None

        # A short dummy's strap covers the whole device, because a strap to the gate contact alone
        # leaves a notch of 0.03 um to the drain contact.
        if name == "-":
            reach = l + 0.61 if l < 0.3 else middle + 0.15
            box("Metal1", at(0.07), y + w / 2 - 0.15, at(l + 0.61), y + w / 2 + 0.15)
            box("Metal1", at(0.07), y + w / 2 - 0.15, at(reach), y + w + 0.49)
        else:
            stub(*drain_side, drain, at(l + 0.45), y + w / 2)
            if gate_side == source_side:
                stub(*source_side, gate, at(middle + 0.15), y + w + 0.34)
            else:
                stub(*drain_side, gate, at(middle - 0.15), y + w + 0.34)
        stub(*source_side, source, at(0.23), source_y)
        last_top = y + w
        y += w + gap

    # last tap strip, and one well over a column on vdd
    if run:
        pcell("ntap1", db.DTrans(strip_x, run[0]), w=1, l=run[1] - run[0])
    if well == "vdd":
        box("NWell", x + span + 1.54 if mirrored else x - 1.54, first - 0.31,
            x - 0.31 if mirrored else x + span + 0.31, last_top + 0.31)


for column in COLUMNS:
    draw_column(*column)

# compensation capacitors
for name, side, x, y, bottom, drop_x, drop_y in CAPS:
    pcell("cmim", db.DTrans(x, y), w=side, l=side)
    drop(drop_x, drop_y, bottom)

# top-plate strap, over the island and up into C_C1
box("TopMetal1", CAP_X + 7.5, TOP + 3.5, CAP_X + 13.0, TOP + 6.5)
box("TopMetal1", CAP_X + 10.0, TOP + 3.5, CAP_X + 13.0, TOP + 11.5)
box("Metal5", CAP_X + 9.7, TOP + 4.0, CAP_X + 10.8, TOP + 6.0)
cut("TopVia1", *N1_DROP, size=0.42)
drop(*N1_DROP, "n1")

# trunks, and their bus taps
drawn = []  # (net, x, low, high) of every trunk
for (channel, index), heights in trunks.items():
    net, _ = CHANNELS[channel][1][index]
    trunk_x = CHANNELS[channel][0] + PITCH * index
    if net in BUS:
        heights.append(BUS_Y + PITCH * BUS[net])
        bus_anchors.setdefault(net, []).append(("Via2", trunk_x))
    low, high = min(heights) - 0.15, max(heights) + 0.15
    if high - low < 0.6:
        high = low + 0.6
    for other, other_x, other_low, other_high in drawn:
        if other != net and abs(trunk_x - other_x) < 0.51 and low < other_high + 0.21 and other_low < high + 0.21:
            raise SystemExit(f"the {net} trunk at x = {trunk_x:.2f} meets the {other} trunk at x = {other_x:.2f}")
    drawn.append((net, trunk_x, low, high))
    box("Metal2", trunk_x - 0.15, low, trunk_x + 0.15, high)
    if net in PORTS and net not in BUS:
        top.shapes(layout.layer(10, LABEL)).insert(db.DText(net, trunk_x, (low + high) / 2))

# bus lines
lines = {}  # track: (net, left, right)
for net, anchors in bus_anchors.items():
    bus_y = BUS_Y + PITCH * BUS[net]
    xs = [anchor_x for _, anchor_x in anchors]
    left, right = min(xs) - 0.15, max(max(xs), min(xs) + 1.5) + 0.15
    for other, other_left, other_right in lines.get(BUS[net], []):
        if left < other_right + 0.21 and other_left < right + 0.21:
            raise SystemExit(f"the {net} and {other} bus lines meet on track {BUS[net]}")
    lines.setdefault(BUS[net], []).append((net, left, right))
    box("Metal3", left, bus_y - 0.15, right, bus_y + 0.15)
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
