#!/usr/bin/env python3
"""Layout of the abide-hold OTA core as one flat cell `ota`: ota.py OUT.gds [PICTURE.png]."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kit  # noqa: E402

kit.load_pcells("ota_pcells_")

import klayout.db as db  # noqa: E402
import rules  # noqa: E402

LAYERS, PIN, LABEL = kit.LAYERS, kit.PIN, kit.LABEL
PITCH = 0.6  # trunks and bus tracks, 0.3 um wires
BOTTOM, TOP = 0.0, 56.4  # first rows of the two blocks of columns
BUS_Y = 45.4  # first bus track, in the band between the blocks
RAIL = 1.2  # width of the vdd and vss rails
PIN_SIDE = 0.6  # pin of a signal port, square
FILL_MARGIN = 1.0  # no-fill marking around a matched group
WELL_VOLTS = 0.34  # reverse bias of the signal wells at mid input
TRIM = [f"trim[{bit}]" for bit in range(5, -1, -1)]
LOGIC = {"en", "enb_b", "enb_i", "enb_s", *TRIM}

# Routing: sources leave a column on one side, drains and gates on the other, each on a Metal1
# stub to a Metal2 trunk in the channel there. A column on either side of a channel has its own
# trunks, so stubs from the two sides never meet. Trunks of a net join on its Metal3 bus line,
# which runs in the band between the lower and the upper block, clear of every device.
# A gate on a logic net leaves on the source side, beside the rails, so that no logic trunk
# shares a channel with nd, n1, vg1 or vg2.
# The trim DAC stands at the left edge, its ladder in the upper block and its switches below it,
# between the channels cd and cl. Its trunks in the lower block share slots with the ladder's
# in the upper one, and the ladder's inner nodes m1 to m4 join on Metal3 lines above it.

# channels: first trunk x, then (nets, side served); L serves the column on the left, R the one on the
# right. Nets named together share one slot at heights apart.
CHANNELS = {
    "cd": (-22.0, [(" ".join(TRIM), "R"), ("en", "R"), ("b0", "R"), ("b1", "R"), ("b2", "R"), ("b3", "R"),
                   ("b4", "R"), ("dmp tsum", "R"), ("m1 vss", "R"), ("m2 vdd", "R"), ("m3 nd", "R"),
                   ("m4 n1", "R")]),
    "cl": (-7.8, [("m1 dmp", "L"), ("m2 ts", "L"), ("m3 t5b", "L"), ("m4 x0 x1 x2 x3 x4", "L"), ("vbp", "L"),
                  ("vdd", "L"), ("en", "R"), ("enb_b", "R"), ("vbn", "R"), ("sp", "R"), ("ns", "R"), ("s12", "R"),
                  ("vss", "R")]),
    "cb": (1.4, [("enb_b", "L"), ("enb_i", "L"), ("enb_s", "L"), ("vbn", "L"), ("ibias", "L"), ("s12", "L"),
                 ("vdd", "R"), ("en", "R")]),
    "cb2": (9.2, [("enb_b", "L"), ("enb_i", "L"), ("enb_s", "L"), ("vbp", "L"), ("s12", "L"), ("vdd", "R")]),
    "chm": (20.4, [("vbp", "L"), ("n2", "L"), ("n2", "R"), ("vbp", "R")]),
    "ch3": (30.6, [("vdd", "L"), ("vdd", "R"), ("sp", "R"), ("vss", "R"), ("inp", "R"), ("vss", "R"), ("inn", "R")]),
    "cr": (51.2, [("vbn", "L"), ("vbp", "L"), ("vg1", "L"), ("vg2", "L"), ("nd", "L"), ("n1", "L"), ("vdd", "L"),
                  ("n1", "R"), ("vg1", "R"), ("nd", "R"), ("vg2", "R"), ("ns", "R"), ("sp", "R")]),
    "ch5": (71.6, [("sp", "L"), ("vdd", "L")]),
    "cs": (62.2, [("vss", "L"), ("enb_i", "L"), ("en", "L"), ("vdd", "L"), ("vdd", "R"), ("en", "R")]),
    "co": (72.8, [("n7", "L"), ("out", "L"), ("s8", "L"), ("s10", "L"), ("out", "R"), ("n1", "R"), ("n2", "R"),
                  ("n7", "R"), ("s8", "R"), ("s10", "R")]),
    "ce": (90.1, [("vss", "L"), ("s8", "L"), ("s10", "L"), ("en", "L"), ("enb_s", "L")]),
}

# bus tracks at PITCH, the two rails wider; nets on one track do not overlap. The logic lines are
# at the bottom of the band and the signal nodes at the top, with the rails and biases between.
BUS = {"en": 0, "enb_s": 1, "dmp": 1, "enb_i": 2, "vss": 3, "vdd": 4, "vbn": 5, "out": 5, "vbp": 6, "s8": 6,
       "ns": 7, "s10": 7, "sp": 8, "n2": 9, "ibias": 9, "enb_b": 10, "vg1": 10, "n7": 10, "s12": 11, "vg2": 11,
       "nd": 12, "n1": 13}
RAILS = ("vss", "vdd")

# Metal3 lines outside the band: the ladder's nodes above it, and the trim lines from the left edge,
# each at the middle of its bit's gates (set once the columns are drawn)
LINES = {"m1": 88.5, "m2": 89.1, "m3": 89.7, "m4": 90.3}

# Pins on Metal3, at the edges given. inp, inn and out leave at the top in that order, inp between
# two vss shields. The rails run from the left edge to the right edge, with a pin at each end.
PORTS = {"vdd": ("left", "right"), "vss": ("left", "right"), "ibias": ("left",), "en": ("left",),
         **{net: ("left",) for net in TRIM}, "inp": ("top",), "inn": ("top",), "out": ("top",)}

# matched groups kept free of fill, from first to last device with the dummies beside them
MATCHED = [("M11A", "M11B"), ("M3A", "M3B"), ("M5A", "M5C"), ("M5D", "M5F"), ("M2A", "M2B"), ("M1A", "M1B"),
           ("M9A", "M9H"), ("M10A", "M10D"), ("MS0A", "MS0B")]

# columns: x of the left end, first y, mirrored (sources right), device, n-well, row gap,
# channels left and right, rows (name, w, l, source, gate, drain), and optionally the nets whose
# gates leave on the source side besides the logic; "ptap" and "ntap" rows are ties across the
# column and rows named "-" are dummies, every terminal on the net given. The n-well is None, "vdd"
# (one well, with tap strips beside rows sourced from vdd), "ties" (one well on vdd, tied by its
# ntap rows alone) or "rows" (each row its own well, on the net given after the drain).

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

# Trim ladder: fourteen 0.8/5 units between dummies in one well, tied only at the ends, so every
# unit has the same neighbours and well edge. The series pairs lie about the middle and the legs
# in it, the MSB's next to the centre. Gates leave on the source side, so that cd carries only
# drains and the switches' nets.
LADDER_X = -14.4
LADDER = [
    ("-", 0.8, 5, "vdd"),
    ("MS0A", 0.8, 5, "vdd", "vbp", "m1"), ("MS1A", 0.8, 5, "m1", "vbp", "m2"), ("MS2A", 0.8, 5, "m2", "vbp", "m3"),
    ("MS3A", 0.8, 5, "m3", "vbp", "m4"), ("ML0", 0.8, 5, "m4", "vbp", "b0"), ("ML2", 0.8, 5, "m2", "vbp", "b2"),
    ("ML4", 0.8, 5, "vdd", "vbp", "b4"), ("ML3", 0.8, 5, "m1", "vbp", "b3"), ("ML1", 0.8, 5, "m3", "vbp", "b1"),
    ("MLT", 0.8, 5, "m4", "vbp", "dmp"), ("MS3B", 0.8, 5, "m3", "vbp", "m4"), ("MS2B", 0.8, 5, "m2", "vbp", "m3"),
    ("MS1B", 0.8, 5, "m1", "vbp", "m2"), ("MS0B", 0.8, 5, "vdd", "vbp", "m1"),
    ("-", 0.8, 5, "vdd"),
]

# Trim switches, stacked below the ladder in groups of one kind: each bit's two nMOS and two pMOS
# lie next to each other, so that the trim and middle nodes of the five bits share one slot each.
# Sources and logic gates leave to cd on the left, drains to cl on the right.
SWITCH_GAP = 0.9
SWITCHES = [
    ("nmos", None, [("MN0A", 0.15, 0.13, "b0", "trim[0]", "x0"), ("MN0B", 0.15, 0.13, "tsum", "trim[0]", "x0")]),
    ("pmos", "ties", [("MU0", 0.15, 0.13, "vdd", "trim[0]", "x0"), ("MD0", 0.5, 0.13, "b0", "trim[0]", "dmp"),
                      ("ntap",),
                      ("MD1", 0.5, 0.13, "b1", "trim[1]", "dmp"), ("MU1", 0.15, 0.13, "vdd", "trim[1]", "x1")]),
    ("nmos", None, [("MN1A", 0.15, 0.13, "b1", "trim[1]", "x1"), ("MN1B", 0.15, 0.13, "tsum", "trim[1]", "x1"),
                    ("ptap",),
                    ("MN2B", 0.15, 0.13, "tsum", "trim[2]", "x2"), ("MN2A", 0.15, 0.13, "b2", "trim[2]", "x2")]),
    ("pmos", "ties", [("MU2", 0.15, 0.13, "vdd", "trim[2]", "x2"), ("MD2", 0.5, 0.13, "b2", "trim[2]", "dmp"),
                      ("ntap",),
                      ("MD3", 0.5, 0.13, "b3", "trim[3]", "dmp"), ("MU3", 0.15, 0.13, "vdd", "trim[3]", "x3")]),
    ("nmos", None, [("MN3A", 0.15, 0.13, "b3", "trim[3]", "x3"), ("MN3B", 0.15, 0.13, "tsum", "trim[3]", "x3"),
                    ("MN4B", 0.15, 0.13, "tsum", "trim[4]", "x4"), ("MN4A", 0.15, 0.13, "b4", "trim[4]", "x4")]),
    ("pmos", "ties", [("MU4", 0.15, 0.13, "vdd", "trim[4]", "x4"), ("MD4", 0.5, 0.13, "b4", "trim[4]", "dmp"),
                      ("ntap",),
                      ("Mcl_t", 0.15, 0.13, "tsum", "en", "vdd"), ("Mcl_d", 0.15, 0.13, "vdd", "en", "dmp"),
                      ("Mi5p", 0.5, 0.13, "vdd", "trim[5]", "t5b")]),
    # sign: t5b is a 0.5 V level and leaves with the drains
    ("nmos", None, [("Mi5n", 0.5, 0.13, "vss", "trim[5]", "t5b"), ("Msn1", 0.15, 0.13, "n1", "trim[5]", "ts"),
                    ("Msnd", 1, 0.5, "nd", "t5b", "ts"), ("Mst", 0.15, 0.13, "tsum", "en", "ts"),
                    ("Msd", 0.15, 0.13, "vss", "en", "dmp"), ("ptap",)]),
]

COLUMNS = [
    # trim ladder
    (LADDER_X, TOP, True, "pmos", "ties", 1.0, "cd", "cl", [("ntap",), *LADDER, ("ntap",)], {"vbp"}),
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
trunks = {}  # (channel, index, net): y of everything attached
stubs = []  # (net, Metal1 box) of every stub
bus_anchors = {}  # net: x of trunks and Metal4 drops on its bus line
signal_wells = []  # (device, net, a point inside)
placed = []  # rows of each column: (name, box of device, gate contact and own well)


def box(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(name, trans, **params):
    return kit.place(layout, top, name, trans, **params)


def trunk(channel, side, net):
    start, entries = CHANNELS[channel]
    for index, (names, served) in enumerate(entries):
        if net in names.split() and side == served:
            return index, start + PITCH * index
    raise KeyError(f"channel {channel} has no {net} trunk on side {side}")


def stub(channel, side, net, x, y):
    """Metal1 from x to the net's trunk at height y, and Via1 there."""
    index, trunk_x = trunk(channel, side, net)
    if any(abs(y - other) < 0.48 for other in trunks.get((channel, index, net), [])):  # 0.3 um stubs, 0.18 apart
        raise SystemExit(f"two stubs meet the {net} trunk of {channel} near y = {y:.2f}")
    far = trunk_x + 0.15 if trunk_x > x else trunk_x - 0.15
    box("Metal1", x, y - 0.15, far, y + 0.15)
    cut("Via1", trunk_x, y)
    trunks.setdefault((channel, index, net), []).append(y)
    stubs.append((net, db.DBox(min(x, far), y - 0.15, max(x, far), y + 0.15)))


def bus_y(net):
    """Centre of the net's bus line, where each rail takes RAIL - 0.3 more than a track."""
    track = BUS[net]
    below = sum(1 for rail in RAILS if BUS[rail] < track) + (0.5 if net in RAILS else 0)
    return BUS_Y + PITCH * track + (RAIL - 0.3) * below


def line_y(net):
    return LINES[net] if net in LINES else bus_y(net)


def drop(x, y, net):
    """Metal4 from a Via4 at (x, y) down to the net's bus line."""
    cut("Via4", x, y)
    box("Metal4", x - 0.15, y + 0.15, x + 0.15, bus_y(net) - 0.15)
    bus_anchors.setdefault(net, []).append(("Via3", x))


def draw_column(x, y, mirrored, device, well, gap, left, right, rows, source_gates=frozenset()):
    """Draw one column of rows from height y up; the height where the next column may start."""
    source_side, drain_side = (right, "L") if mirrored else (left, "R"), (left, "R") if mirrored else (right, "L")

    # A device under 0.3 um wide is a dogbone: its Activ is 0.3 um at the contacts and its gate and
    # drain sit 0.03 and 0.06 um further along.
    def extent(row):
        return row[2] + (0.74 if row[1] < 0.3 else 0.68)

    span = max(extent(row) for row in rows if len(row) > 1)
    tap = max(span, 1.0) if well == "ties" else span
    strip_x = x + span + 0.3 if mirrored else x - 1.3
    first = y
    run = None  # first y and top of the rows beside the next tap strip
    placed.append([])
    for row in rows:
        length = span if len(row) == 1 else extent(row)

        def at(u, length=length):
            return x + length - u if mirrored else x + u

        # substrate tie across the column, or well tie across the column and its strip
        if row[0] == "ptap":
            pcell("ptap1", db.DTrans(min(at(0), at(span)), y), w=span, l=0.78)
        if row[0] == "ntap" and well == "ties":
            pcell("ntap1", db.DTrans(x, y), w=tap, l=0.78)
        elif row[0] == "ntap":
            pcell("ntap1", db.DTrans(min(x, strip_x), y), w=span + 1.3, l=0.78)
        if len(row) == 1:
            stub(*source_side, "vss" if row[0] == "ptap" else "vdd", at(0.5), y + 0.39)
            last_top = y + 0.78
            y += 0.78 + gap
            continue

        name, w, l, source = row[:4]
        gate, drain = row[4:6] if name != "-" else (source, source)
        trans = db.DTrans(db.DTrans.M90, at(0), y) if mirrored else db.DTrans(at(0), y)
        area = pcell(device, trans, w=w, l=l, ng=1)
        narrow = w < 0.3
        body = 0.3 if narrow else w  # height of the Activ
        poly = 0.37 if narrow else 0.34  # gate's near edge
        drain_x = l + (0.51 if narrow else 0.45)

        # gate contact above the channel, at the drain end (a dummy's or a logic gate's at the source end)
        gate_side = source_side if gate in LOGIC or gate in source_gates else drain_side
        if l < 0.3:
            middle = poly + l / 2
        else:
            middle = 0.49 if name == "-" or gate_side == source_side else l + 0.19
        pad = y + (0.40 if narrow else w + 0.1)  # bottom of the poly pad, clear of a dogbone's Activ
        pad_top = pad + (0.44 if narrow else 0.4)
        gate_y = pad + 0.24
        box("GatPoly", at(middle - 0.15), pad, at(middle + 0.15), pad_top)
        box("Cont", at(middle - 0.08), gate_y - 0.08, at(middle + 0.08), gate_y + 0.08)
        box("Metal1", at(middle - 0.15), gate_y - 0.15, at(middle + 0.15), gate_y + 0.15)
        area += db.DBox(at(middle - 0.15), pad, at(middle + 0.15), pad_top)

        # own well and tap, for the bulk-driven rows
        source_y = y + body / 2
        if well == "rows":
            net = row[6] if len(row) > 6 else "vdd"
            pcell("ntap1", db.DTrans(min(at(-1.3), at(-0.3)), y + 0.4), w=1, l=1)
            box("NWell", at(-1.54), y - 0.31, at(l + 0.99), y + w + 0.31)
            area += db.DBox(at(-1.54), y - 0.31, at(l + 0.99), y + w + 0.31)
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
            stub(*drain_side, drain, at(drain_x), y + body / 2)
            if gate_side == source_side:
                stub(*source_side, gate, at(middle + 0.15), gate_y)
            else:
                stub(*drain_side, gate, at(middle - 0.15), gate_y)
        stub(*source_side, source, at(0.23), source_y)
        placed[-1].append((name, area))
        last_top = y + body
        y += body + gap

    # last tap strip, and one well over a column on vdd
    if run:
        pcell("ntap1", db.DTrans(strip_x, run[0]), w=1, l=run[1] - run[0])
    if well == "vdd":
        box("NWell", x + span + 1.54 if mirrored else x - 1.54, first - 0.31,
            x - 0.31 if mirrored else x + span + 0.31, last_top + 0.31)
    if well == "ties":
        box("NWell", x - 0.31, first - 0.31, x + tap + 0.31, last_top + 0.31)
    return y


for column in COLUMNS:
    draw_column(*column)

# trim switches, group on group from the bottom of the lower block
switch_y = BOTTOM
for device, well, rows in SWITCHES:
    switch_y = draw_column(LADDER_X, switch_y, False, device, well, SWITCH_GAP, "cd", "cl", rows)
if switch_y - SWITCH_GAP > BUS_Y - 0.5:
    raise SystemExit(f"the trim switches reach {switch_y - SWITCH_GAP:.2f} um, into the bus band")

# each trim line at the middle of its bit's gates
for net in TRIM:
    heights = next(heights for (channel, _, name), heights in trunks.items() if channel == "cd" and name == net)
    LINES[net] = round((min(heights) + max(heights)) / 2, 2)

# compensation capacitors
capacitors = []
for name, side, x, y, bottom, drop_x, drop_y in CAPS:
    capacitors.append(pcell("cmim", db.DTrans(x, y), w=side, l=side))
    drop(drop_x, drop_y, bottom)

# top-plate strap, over the island and up into C_C1
box("TopMetal1", CAP_X + 7.5, TOP + 3.5, CAP_X + 13.0, TOP + 6.5)
box("TopMetal1", CAP_X + 10.0, TOP + 3.5, CAP_X + 13.0, TOP + 11.5)
box("Metal5", CAP_X + 9.7, TOP + 4.0, CAP_X + 10.8, TOP + 6.0)
cut("TopVia1", *N1_DROP, size=0.42)
drop(*N1_DROP, "n1")

# The devices set the top edge. inp and inn run up their trunks to it, inp between two vss
# shields that start on the vss rail, and out rises beside the capacitors on Metal3.
devices = top.dbbox()
top_edge = devices.top
out_x = devices.right + 0.75
channel_x, entries = CHANNELS["ch3"]
top_pins = {"out": out_x}
for index, (net, _) in enumerate(entries):
    if net in ("inp", "inn", "vss"):
        trunks.setdefault(("ch3", index, net), []).append(top_edge - 0.15)
    if net in ("inp", "inn"):
        top_pins[net] = channel_x + PITCH * index
        cut("Via2", top_pins[net], top_edge - 0.3)
for net, x in top_pins.items():
    box("Metal3", x - PIN_SIDE / 2, top_edge - PIN_SIDE, x + PIN_SIDE / 2, top_edge)
bus_anchors["out"].append(("riser", out_x))
box("Metal3", out_x - 0.15, bus_y("out") - 0.15, out_x + 0.15, top_edge)

# Stubs of two nets must keep Metal1's 0.18 um apart wherever they run.
for index, (net, area) in enumerate(stubs):
    for other, other_area in stubs[index + 1:]:
        if other != net and area.enlarged(0.179, 0.179).overlaps(other_area):
            raise SystemExit(f"the {net} stub at {area} meets the {other} stub at {other_area}")

# trunks, and their taps on bus and other lines
drawn = []  # (net, x, low, high) of every trunk
for (channel, index, net), heights in trunks.items():
    trunk_x = CHANNELS[channel][0] + PITCH * index
    if net in BUS or net in LINES:
        heights.append(line_y(net))
        bus_anchors.setdefault(net, []).append(("Via2", trunk_x))
    low, high = min(heights) - 0.15, max(heights) + 0.15
    if high - low < 0.6:
        high = low + 0.6
    for other, other_x, other_low, other_high in drawn:
        if other != net and abs(trunk_x - other_x) < 0.51 and low < other_high + 0.21 and other_low < high + 0.21:
            raise SystemExit(f"the {net} trunk at x = {trunk_x:.2f} meets the {other} trunk at x = {other_x:.2f}")
    drawn.append((net, trunk_x, low, high))
    box("Metal2", trunk_x - 0.15, low, trunk_x + 0.15, high)

# vss shields beside inp over its whole length
inp_x, inp_low, inp_high = next((x, low, high) for net, x, low, high in drawn if net == "inp")
for side in (-1, 1):
    if not any(net == "vss" and abs(x - inp_x - side * PITCH) < 1e-6 and low <= inp_low and high >= inp_high
               for net, x, low, high in drawn):
        raise SystemExit(f"inp has no vss shield over its length on its {'left' if side < 0 else 'right'}")

# bus and other lines, with the rails and the lines of left-edge ports out to the cell's edges
frame = top.dbbox()
lines = []  # (net, box) of every line
for net, anchors in bus_anchors.items():
    height = line_y(net)
    xs = [anchor_x for _, anchor_x in anchors]
    left, right = min(xs) - 0.15, max(max(xs), min(xs) + 1.5) + 0.15
    if net in RAILS or "left" in PORTS.get(net, ()):
        left = frame.left
    if net in RAILS:
        right = frame.right
    half = RAIL / 2 if net in RAILS else 0.15
    area = db.DBox(left, height - half, right, height + half)
    for other, other_area in lines:
        if area.enlarged(0.209, 0.209).overlaps(other_area):
            raise SystemExit(f"the {net} and {other} lines meet near y = {height:.2f}")
    lines.append((net, area))
    box("Metal3", left, height - half, right, height + half)
    for via, anchor_x in anchors:
        if via == "riser":
            continue
        cut(via, anchor_x, height)
        if via == "Via3":
            box("Metal4", anchor_x - 0.15, height - 0.24, anchor_x + 0.15, height + 0.24)

top.flatten(True)

# The PCells name their wells and devices in text on drawn layers, which extraction would read as
# nets, and leave pin shapes of their own on Metal1, GatPoly and NWell, which would become ports.
for index in layout.layer_indexes():
    if layout.get_info(index).datatype == PIN:
        layout.delete_layer(index)
    elif layout.get_info(index).datatype != LABEL:
        top.shapes(index).clear(db.Shapes.STexts)

# pins on Metal3, each with its label
pins = []  # (name, edge, box)
for net, edges in PORTS.items():
    for edge in edges:
        if net in RAILS:
            height = bus_y(net)
            x = frame.left if edge == "left" else frame.right - RAIL
            area = db.DBox(x, height - RAIL / 2, x + RAIL, height + RAIL / 2)
        elif edge == "left":
            height = line_y(net)
            area = db.DBox(frame.left, height - PIN_SIDE / 2, frame.left + PIN_SIDE, height + PIN_SIDE / 2)
        else:
            x = top_pins[net]
            area = db.DBox(x - PIN_SIDE / 2, top_edge - PIN_SIDE, x + PIN_SIDE / 2, top_edge)
        box("Metal3", area.left, area.bottom, area.right, area.top)
        top.shapes(layout.layer(LAYERS["Metal3"][0], PIN)).insert(area)
        top.shapes(layout.layer(LAYERS["Metal3"][0], PIN)).insert(db.DText(net, area.center().x, area.center().y))
        pins.append((net, edge, area))

# no fill over the matched groups and the capacitors
marked = []
for first, last in MATCHED:
    rows = next(rows for rows in placed if any(name == first for name, _ in rows))
    names = [name for name, _ in rows]
    start, end = names.index(first), names.index(last)
    if start > 0 and names[start - 1] == "-":
        start -= 1
    if end < len(names) - 1 and names[end + 1] == "-":
        end += 1
    group = db.DBox()
    for _, area in rows[start:end + 1]:
        group += area
    marked.append(group)
marked += capacitors
rules.mark_no_fill(layout, top, [area.enlarged(FILL_MARGIN, FILL_MARGIN) & frame for area in marked])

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

# Nothing above Metal1 runs over the input column and its wells; the devices' own stubs are Metal1.
inputs = db.DBox()
for _, area in next(rows for rows in placed if any(name == "MR2" for name, _ in rows)):
    inputs += area
inputs = db.Region(inputs.to_itype(layout.dbu))
above = db.Region()
for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
    above += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) & inputs
print(f"{'input':<8} {f'metal above the input column {above.area() * layout.dbu ** 2:.2f} um2':<50} "
      f"limit {'none':<10} {'met' if above.is_empty() else 'FAILED'}")
failed |= not above.is_empty()

# Nothing above Metal1 over the trim ladder either, and each unit has the same Metal1 in its own box.
ladder = next(rows for rows in placed if any(name == "ML4" for name, _ in rows))
group = db.DBox()
for _, area in ladder:
    group += area
above = db.Region()
for name in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"):
    above += db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[name]))) & db.Region(group.to_itype(layout.dbu))
metal1 = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged()
units = []
for name, area in ladder:
    if name != "-":
        corner = area.p1.to_itype(layout.dbu)
        units.append((metal1 & db.Region(area.to_itype(layout.dbu))).moved(-corner.x, -corner.y))
odd = sum(1 for unit in units if not (unit ^ units[0]).is_empty())
alike = above.is_empty() and odd == 0
print(f"{'ladder':<8} {f'metal above it {above.area() * layout.dbu ** 2:.2f} um2, {odd} units unlike the first':<50} "
      f"limit {'none':<10} {'met' if alike else 'FAILED'}")
failed |= not alike

# densities against the kit's global ranges
print("\n".join(rules.density_lines(layout, top)))

# signal wells and their junction capacitance
wells = db.Region(top.begin_shapes_rec(layout.layer(*LAYERS["NWell"]))).merged()
for name, net, probe_x, probe_y in signal_wells:
    polygon = next(p for p in wells.each() if p.inside(db.DPoint(probe_x, probe_y).to_itype(layout.dbu)))
    area = polygon.area() * layout.dbu ** 2
    perimeter = polygon.perimeter() * layout.dbu
    farads = rules.well_junction_farads(area, perimeter, WELL_VOLTS)
    print(f"well {name} ({net}): area {area:.2f} um2, perimeter {perimeter:.2f} um, {farads * 1e15:.2f} fF at {WELL_VOLTS} V")

# pins, each at its edge of the finished cell
box_um = top.dbbox()
print(f"{'pin':<8} {'layer':<6} {'edge':<6} {'x um':>8} {'y um':>8}")
for net, edge, area in pins:
    touches = {"left": area.left <= box_um.left, "right": area.right >= box_um.right, "top": area.top >= box_um.top}
    print(f"{net:<8} {'30/2':<6} {edge:<6} {area.center().x:8.2f} {area.center().y:8.2f}"
          f"{'' if touches[edge] else '  FAILED, off the edge'}")
    failed |= not touches[edge]
print(f"cell ota {box_um.width():.2f} x {box_um.height():.2f} um, {box_um.area():.0f} um2")

out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds")
out.parent.mkdir(parents=True, exist_ok=True)
rules.write(layout, out)

# picture of the GDS just written, when one is asked for
if len(sys.argv) > 2:
    kit.picture(out, sys.argv[2], 900, 800)

sys.exit(1 if failed else 0)
