"""SG13_dev PCells and layers of the kit from plain klayout.db, in micrometres."""
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001

# kit layer map, (layer, datatype)
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
# label layers, purpose 25
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25),
        "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25),
        "TopMetal2": (134, 25)}
# pin layers, purpose 2
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2),
       "Metal4": (50, 2), "Metal5": (67, 2), "TopMetal1": (126, 2),
       "TopMetal2": (134, 2)}


class LayoutError(Exception):
    """The kit's PCells or layers cannot be had."""


def read_layout(path):
    """A GDS file's layout."""
    if not Path(path).is_file():
        raise LayoutError(f"missing layout {path}")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as err:
        raise LayoutError(f"cannot read {path}: {err}") from None
    return ly


def read_cell(path, name):
    """A GDS file's layout and its cell of that name."""
    ly = read_layout(path)
    if not ly.has_cell(name):
        raise LayoutError(f"{path} has no cell {name}")
    return ly, ly.cell(name)


def load_pcells():
    """Import the kit's PCell library; a missing kit is an error with its cause."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set: the SG13_dev PCells live under $PDK_ROOT/" + KIT)
    py = Path(root) / KIT / "libs.tech" / "klayout" / "python"
    api = py / "pycell4klayout-api" / "source" / "python"
    for p in (py, api):
        if not p.is_dir():
            raise LayoutError(f"missing kit folder {p}")
        if str(p) not in sys.path:
            sys.path.insert(0, str(p))
    # The kit writes each PCell module to <temp>/<name>_pre.py and removes it after the
    # import, so two generators that start together (a fault build beside another) remove
    # each other's files. Each process gets a temporary folder of its own for the import.
    private = tempfile.mkdtemp(prefix="larvix-pcells-")
    saved, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  (registers library SG13_dev)
    finally:
        tempfile.tempdir = saved
        shutil.rmtree(private, ignore_errors=True)
    return True


def new_layout():
    load_pcells()
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = "sg13g2"
    return ly


def pcell(ly, name, **params):
    """One SG13_dev PCell variant; parameters are given as the kit's strings ('1u')."""
    cell = ly.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
    if cell is None:
        raise LayoutError(f"SG13_dev has no PCell {name}")
    return cell


def um(x):
    """Micrometres to database units, on the 5 nm grid of the kit."""
    n = round(x / DBU)
    if n % 5:
        raise LayoutError(f"{x} um is off the kit's 5 nm grid")
    return n


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


def rect(ly, cell, layer, x1, y1, x2, y2):
    li = ly.layer(*LAYERS[layer])
    cell.shapes(li).insert(box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(ly, cell, layer, text, x1, y1, x2, y2):
    """A port: pin shape and text on the metal, both in the cell itself."""
    cell.shapes(ly.layer(*PIN[layer])).insert(box(x1, y1, x2, y2))
    t = db.Text(text, db.Trans(db.Point(um((x1 + x2) / 2), um((y1 + y2) / 2))))
    cell.shapes(ly.layer(*TEXT[layer])).insert(t)


def shapes_bbox(ly, cell, layer):
    """Bounding box, in um, of one layer's shapes in a cell and its children."""
    reg = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer])))
    if reg.is_empty():
        raise LayoutError(f"cell {cell.name} has nothing on {layer}")
    b = reg.bbox()
    return b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU


def boxes(ly, cell, layer):
    """All merged boxes of one layer, in um, sorted by x then y."""
    reg = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer]))).merged()
    out = [(p.bbox().left * DBU, p.bbox().bottom * DBU, p.bbox().right * DBU, p.bbox().top * DBU)
           for p in reg.each()]
    return sorted(out)
