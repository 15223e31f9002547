"""Ports and hold capacitor of a fresh build of layout/sampler.py."""

import klayout.db as db
import pytest

EDGES = {"vdd": {"left", "right"}, "vss": {"left", "right"}, "vin": {"top"}, "track": {"top"}, "hold": {"top"},
         "hn": {"bottom"}, "vout": {"bottom"}}
METAL3, PIN, LABEL = 30, 2, 25
MIM = (36, 0)

# conducting layers and the cuts between them, bottom to top
STACK = [("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)), ("Metal3", (30, 0)),
         ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)), ("TopVia1", (125, 0)),
         ("TopMetal1", (126, 0))]


@pytest.fixture(scope="module")
def built(sampler_gds):
    path, output = sampler_gds
    layout = db.Layout()
    layout.read(str(path))
    cells = layout.top_cells()
    assert [cell.name for cell in cells] == ["sampler"]
    return layout, cells[0], output


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"no layer {layer} in the layout"
    return db.Region(cell.begin_shapes_rec(index)).merged()


def texts(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = []
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        if shapes.shape().is_text():
            text = shapes.shape().text.transformed(shapes.trans())
            found.append((text.string, db.Point(text.x, text.y)))
        shapes.next()
    return found


def pins_by_port(layout, cell):
    """Port name: list of (pin box, edges it touches), from the 30/2 texts and the 30/2 shapes under them."""
    bounds = cell.bbox()
    shapes = region(layout, cell, (METAL3, PIN))
    ports = {}
    for name, point in texts(layout, cell, (METAL3, PIN)):
        under = [polygon.bbox() for polygon in shapes.each() if polygon.inside(point)]
        assert len(under) == 1, f"the text {name} lies on {len(under)} pin shapes"
        area = under[0]
        edges = {edge for edge, touches in (("left", area.left == bounds.left), ("right", area.right == bounds.right),
                                            ("bottom", area.bottom == bounds.bottom), ("top", area.top == bounds.top))
                 if touches}
        ports.setdefault(name, []).append((area, edges))
    return ports


def test_every_port_has_its_pin_at_its_edge(built):
    layout, cell, _ = built
    ports = pins_by_port(layout, cell)
    assert set(ports) == set(EDGES)
    metal = region(layout, cell, (METAL3, 0))
    for name, pins in ports.items():
        assert {edge for _, edges in pins for edge in edges} == EDGES[name], name
        for area, edges in pins:
            assert len(edges) == 1, f"a pin of {name} touches {edges}"
            assert min(area.width(), area.height()) * layout.dbu >= 0.5, f"a pin of {name} is under 0.5 um"
            assert (db.Region(area) - metal).is_empty(), f"a pin of {name} is not on drawn Metal3"


def test_bottom_pins_and_rails(built):
    layout, cell, _ = built
    ports = pins_by_port(layout, cell)
    bounds = cell.bbox()
    hn = ports["hn"][0][0].center().x * layout.dbu
    vout = ports["vout"][0][0].center().x * layout.dbu
    assert vout - hn >= 3
    assert hn - bounds.left * layout.dbu <= 30
    assert bounds.width() * layout.dbu <= 60

    # each rail crosses the cell on Metal3, at least 1 um wide
    metal = region(layout, cell, (METAL3, 0))
    for name in ("vdd", "vss"):
        left = next(area for area, edges in ports[name] if edges == {"left"})
        rail = [polygon.bbox() for polygon in metal.each() if polygon.inside(left.center())]
        assert rail[0].left == bounds.left and rail[0].right == bounds.right, name
        assert left.height() * layout.dbu >= 1, name


def test_only_the_ports_have_pin_shapes(built):
    layout, cell, _ = built
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == PIN and info.layer != METAL3:
            assert db.Region(cell.begin_shapes_rec(index)).is_empty(), f"pin shapes left on {info}"


def test_mid_is_labelled(built):
    layout, cell, _ = built
    labelled = [name for index in layout.layer_indexes() if layout.get_info(index).datatype == LABEL
                for name, _ in texts(layout, cell, (layout.get_info(index).layer, LABEL))]
    assert "mid" in labelled


def test_hn_is_on_the_top_plate(built):
    layout, cell, _ = built
    mims = list(region(layout, cell, MIM).each())
    assert len(mims) == 1
    mim = mims[0].bbox()
    assert (mim.width() * layout.dbu, mim.height() * layout.dbu) == pytest.approx((36.5, 36.5))

    # nets of the metals and vias, named by the port texts
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in STACK}
    for name in layers:
        l2n.connect(layers[name])
    for lower, cut, upper in zip(STACK[::2], STACK[1::2], STACK[2::2]):
        l2n.connect(layers[lower[0]], layers[cut[0]])
        l2n.connect(layers[cut[0]], layers[upper[0]])
    ports = l2n.make_text_layer(layout.layer(METAL3, PIN), "ports")
    l2n.connect(layers["Metal3"], ports)
    l2n.extract_netlist()

    middle = db.DPoint(mim.center().x * layout.dbu, mim.center().y * layout.dbu)
    top_plate = l2n.probe_net(layers["TopMetal1"], middle)
    bottom_plate = l2n.probe_net(layers["Metal5"], middle)
    assert top_plate is not None and bottom_plate is not None
    assert top_plate.name == "hn"
    assert bottom_plate.name == "vss"


def test_the_script_prints_what_it_measured(built):
    _, _, printed = built
    for words in ("LU.b", "well mid: area", "density Metal5", "cell sampler"):
        assert words in printed
    assert "FAILED" not in printed
