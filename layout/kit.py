"""The kit's PCell library for the layout scripts, and pictures of what they write."""

import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

# drawn layers, and the purposes of pins and of net labels on any of them
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
PIN, LABEL = 2, 25


def load_pcells(prefix):
    """Register the kit's SG13_dev PCell library, with a temporary folder of this build's own.

    The library writes every preprocessed PCell to a fixed name in tempfile.gettempdir() and
    deletes it after loading, so two builds at once can delete each other's file.
    """
    os.environ["KLAYOUT_PATH"] = str(KIT)
    sys.path += [str(KIT / "python"), str(KIT / "python" / "pycell4klayout-api" / "source" / "python")]
    tempfile.tempdir = tempfile.mkdtemp(prefix=prefix)
    atexit.register(shutil.rmtree, tempfile.tempdir, True)
    import sg13g2_pycell_lib  # noqa: F401

    return sg13g2_pycell_lib


def place(layout, top, name, trans, **params):
    """Place one of the kit's PCells in top; its box there. Lengths in um, ng as a count."""
    import klayout.db as db

    values = {key: str(value) if key == "ng" else f"{value:g}u" for key, value in params.items()}
    cell = layout.create_cell(name, "SG13_dev", values)
    if cell.bbox().empty():
        raise SystemExit(f"the kit's {name} PCell drew nothing for {values}")
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return cell.dbbox().transformed(trans)


def picture(gds, png, width, height):
    """A PNG of a GDS with the kit's layer colours."""
    import klayout.lay as lay

    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(KIT / "tech" / "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
