"""Two of the SG13G2 rules measured on a drawn layout (LU.b, wide-metal spacing), layer densities with the
no-fill marking, and n-well junction capacitance."""

import math
from pathlib import Path

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
TIE_REACH = 20.0  # LU.b
TIE_STEP = 0.5  # the deck grows the ties by this much at a time
OCTAGON = 1  # Region.sized mode of the deck's octagon_limit

# wide-metal spacing: rule, layer, width exceeded, parallel run exceeded, least space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22), ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]

# global density: layer, drawn layer, least and most percent (AFil.g and .g1, GFil.g, Mn.j and .k,
# TM1.c and .d, TM2.c and .d), and the marking that keeps the kit's fill off it
NO_FILL = 23  # Activ and GatPoly: datatype 23 of the layer
NO_METAL_FILL = (160, 0)  # NoMetFiller, which the Metal and TopMetal fill scripts leave empty
DENSITY = [
    ("Activ", (1, 0), 35, 55, (1, NO_FILL)), ("GatPoly", (5, 0), 15, None, (5, NO_FILL)),
    *[(f"Metal{n}", layer, 35, 60, NO_METAL_FILL)
      for n, layer in ((1, (8, 0)), (2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0)))],
    ("TopMetal1", (126, 0), 25, 70, NO_METAL_FILL), ("TopMetal2", (134, 0), 25, 70, NO_METAL_FILL),
]

# ddnwpsub (diodes.lib) at xd = 0: area, sidewall and corner terms as (C0, grading, built-in volts)
WELL_AREA = (70.13e-18, 0.3874, 0.3357)  # F/um2
WELL_SIDE = (471.3008e-18, 0.2842892, 0.6372219)  # F/um
WELL_CORNER = (389.8354e-18 * 14.4, 0.3029153, 0.51)  # F, one per well


class LayoutError(Exception):
    pass


def read(path):
    """The layout and its one top cell; a missing or unreadable file raises LayoutError."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def write(layout, path):
    """Write a GDS without time stamps, so that the same source always gives the same file."""
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(str(path), options)


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def farthest_from_ties(layout, cell):
    """Largest distance (um, to 0.05) from N+ outside an n-well to a substrate tie, and the N+ beyond TIE_REACH.

    We grow the ties as the kit's deck does, in 0.5 um steps with octagonal corners, so a figure is
    exact straight out from an edge or along a diagonal from a corner, and up to 8 % short of the
    true distance in between, where the octagon reaches past the circle. Unlike the deck, any part
    of an N+ shape beyond TIE_REACH counts, not only a shape that the grown ties miss entirely.
    No N+ gives 0; N+ with no tie gives infinity.
    """
    activ, psd, nwell = (shapes(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0, db.Region()
    if ties.is_empty():
        return math.inf, nplus

    # whole steps until every N+ is covered
    step = round(TIE_STEP / layout.dbu)
    limit_steps = round(TIE_REACH / TIE_STEP)
    beyond_limit = db.Region()
    grown, steps = ties, 0
    while True:
        wider = grown.sized(step, OCTAGON)
        steps += 1
        uncovered = nplus - wider
        if steps == limit_steps:
            beyond_limit = uncovered
        if uncovered.is_empty():
            break
        grown = wider

    # the last step in parts
    low, high = (steps - 1) * TIE_STEP, steps * TIE_STEP
    while high - low > 0.05:
        middle = (low + high) / 2
        part = round((middle - (steps - 1) * TIE_STEP) / layout.dbu)
        if (nplus - grown.sized(part, OCTAGON)).is_empty():
            high = middle
        else:
            low = middle
    return high, beyond_limit


def wide_spacing(layout, cell):
    """For each wide-metal rule: (rule, closest space in um beside a wide line over a long run or None, violations)."""
    found = []
    for rule, layer, width, run, space in WIDE_RULES:
        metal = shapes(layout, cell, layer)
        half = round(width / 2 / layout.dbu)
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            found.append((rule, None, 0))
            continue
        reach = round((space + 1.0) / layout.dbu)
        # Unshielded, because a wide part is its own neighbour in `metal` and would hide the space.
        pairs = metal.separation_check(wide, reach, min_projection=round(run / layout.dbu) + 1, shielded=False)
        spaces = [pair.distance() * layout.dbu for pair in pairs.each()]
        closest = min(spaces) if spaces else None
        found.append((rule, closest, sum(1 for value in spaces if value < space - 1e-9)))
    return found


def check(layout, cell):
    """Rows of (rule, figure, limit, met) for LU.b and every wide-metal rule."""
    reach, beyond = farthest_from_ties(layout, cell)
    rows = [("LU.b", f"N+ to substrate tie at most {reach:.2f} um", f"{TIE_REACH:g} um", beyond.is_empty())]
    limits = {rule: (width, run, space) for rule, _, width, run, space in WIDE_RULES}
    for rule, closest, violations in wide_spacing(layout, cell):
        width, run, space = limits[rule]
        figure = f"nothing within {space + 1:g} um" if closest is None else f"closest {closest:.3f} um, {violations} below"
        rows.append((rule, f"{figure} (width > {width:g}, run > {run:g})", f"{space:g} um", violations == 0))
    return rows


def mark_no_fill(layout, cell, boxes):
    """Draw the kit's no-fill marking over each DBox: Activ and GatPoly on datatype 23, the metals on NoMetFiller.

    The metals take NoMetFiller rather than their own datatype 23, because Magic reads the latter
    as obstructions that hide the wiring's capacitance from its extraction. Magic reads Activ's
    marking as an obstruction on the plane that also holds poly, where it cuts every gate outside
    the diffusion from its contact, so GatPoly outside Activ is left out of that marking (no Activ
    fill lands on poly anyway).
    """
    area = db.Region()
    for each in boxes:
        area.insert(each.to_itype(layout.dbu))
    area.merge()
    poly = shapes(layout, cell, (5, 0)) - shapes(layout, cell, ACTIV)
    for layer in sorted({marking for *_, marking in DENSITY}):
        kept = area - poly if layer == (1, NO_FILL) else area
        cell.shapes(layout.layer(*layer)).insert(kept)


def densities(layout, cell):
    """For each density layer: (name, percent of the cell's box drawn, percent marked no-fill, least, most)."""
    box_area = cell.bbox().area()
    if box_area == 0:
        raise LayoutError(f"cell {cell.name} is empty")
    rows = []
    for name, layer, least, most, marking in DENSITY:
        drawn = shapes(layout, cell, layer).area()
        marked = shapes(layout, cell, marking).area()
        rows.append((name, 100 * drawn / box_area, 100 * marked / box_area, least, most))
    return rows


def density_lines(layout, cell):
    """The densities as printed lines, each beside the kit's global range."""
    lines = []
    for name, drawn, marked, least, most in densities(layout, cell):
        bounds = f"{least} to {most} %" if most is not None else f"at least {least} %"
        lines.append(f"density {name:<10} drawn {drawn:5.1f} %, no-fill {marked:5.1f} %, global {bounds}")
    return lines


def well_junction_farads(area, perimeter, volts):
    """Junction capacitance of one n-well to the substrate (area um2, perimeter um, reverse bias volts)."""

    def graded(zero_bias, grading, built_in):
        return zero_bias / (1 + volts / built_in) ** grading

    return area * graded(*WELL_AREA) + perimeter * graded(*WELL_SIDE) + graded(*WELL_CORNER)


def main(argv):
    """Check a GDS file: print the rows, and return 1 if a rule fails or the file can't be read."""
    try:
        layout, cell = read(argv[1])
    except (IndexError, LayoutError) as error:
        print(f"rules: {error or 'usage: rules.py LAYOUT.gds'}")
        return 1
    rows = check(layout, cell)
    for rule, figure, limit, met in rows:
        print(f"{rule:<8} {figure:<50} limit {limit:<10} {'met' if met else 'FAILED'}")
    return 0 if all(met for *_, met in rows) else 1


if __name__ == "__main__":
    import sys

    sys.exit(main(sys.argv))
