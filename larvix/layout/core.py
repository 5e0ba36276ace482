"""Layout of ampdac_core: two matrices mirrored about the centre, drawn with klayout.db."""
import argparse
from pathlib import Path

import klayout.db as db

from larvix import sizing
from larvix.schematic import core_port
from larvix.layout.array import RING, draw_matrix
from larvix.layout.pcells import DBU, LAYERS, PIN, TEXT, LayoutError, label, new_layout, rect, um

ROOT = Path(__file__).resolve().parents[2]

# Metal4 bus that joins the two OUT straps: its gap above the matrix's Metal3 and Metal4,
# and its width
OUT_BUS_GAP = 1.6
OUT_BUS_WIDTH = 5.0
CUT = 0.19
CUT_PITCH = 0.48


def matrix_ports(ly, cell):
    """Labels and pin boxes of the matrix, taken out of it: {name: (layer, box in um)}."""
    found = {}
    for layer in TEXT:
        texts = ly.layer(*TEXT[layer])
        pins = ly.layer(*PIN[layer])
        boxes = [s.box for s in cell.shapes(pins).each()]
        for shape in cell.shapes(texts).each():
            point = shape.text.trans.disp
            hit = [b for b in boxes if b.contains(point)]
            if len(hit) != 1:
                raise LayoutError(f"label {shape.text.string} has {len(hit)} pin boxes under it")
            b = hit[0]
            found[shape.text.string] = (layer, (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
        cell.shapes(texts).clear()
        cell.shapes(pins).clear()
    return found


def centre_of(ports):
    """Matrix B is matrix A mirrored about the x where A's RF strap ends: the two straps
    then abut, and the TopMetal stripes of the two VSS planes stay 2.2 um apart (TM2.b 2.0)."""
    return round(ports["RF"][1][2], 3)


def mirror(box, centre):
    x1, y1, x2, y2 = box
    return round(2 * centre - x2, 3), y1, round(2 * centre - x1, 3), y2


def via_field(ly, cell, layer, x1, y1, x2, y2):
    """Cuts of one via layer on a 0.48 um pitch inside a box, 0.1 um in from its edges."""
    nx = int((x2 - x1 - 0.2 - CUT) // CUT_PITCH) + 1
    ny = int((y2 - y1 - 0.2 - CUT) // CUT_PITCH) + 1
    if nx < 1 or ny < 1:
        raise LayoutError(f"no room for {layer} in {x1:.2f}..{x2:.2f} x {y1:.2f}..{y2:.2f}")
    ox = round(((x1 + x2) - (nx - 1) * CUT_PITCH - CUT) / 2 * 200) / 200
    oy = round(((y1 + y2) - (ny - 1) * CUT_PITCH - CUT) / 2 * 200) / 200
    for i in range(nx):
        for j in range(ny):
            x, y = round(ox + i * CUT_PITCH, 3), round(oy + j * CUT_PITCH, 3)
            rect(ly, cell, layer, x, y, x + CUT, y + CUT)


def draw_core(ly, matrix, name="ampdac_core"):
    top = ly.create_cell(name)
    ports = matrix_ports(ly, matrix)
    centre = centre_of(ports)
    top.insert(db.CellInstArray(matrix.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(matrix.cell_index(), db.Trans(db.Trans.M90, um(2 * centre), 0)))

    # controls: bank A at the left end of A's channel, bank B at the right end of B's
    for net, (layer, b) in sorted(ports.items()):
        if net[0] in "BT":
            label(ly, top, layer, core_port("A", net), *b)
            label(ly, top, layer, core_port("B", net), *mirror(b, centre))

    # RF: the two straps abut on the centre line
    layer, (x1, y1, x2, y2) = ports["RF"]
    label(ly, top, layer, "RF", x1, y1, 2 * centre - x1, y2)

    # OUT: each strap climbs past the VSS bar to a Metal4 bus across the top
    layer, (x1, _, x2, _) = ports["OUT"]
    strap_top = strap_top_y(ly, matrix, x1, x2)
    lo = metal_top_y(ly, matrix) + OUT_BUS_GAP
    hi = lo + OUT_BUS_WIDTH
    for sx1, _, sx2, _ in ((x1, 0, x2, 0), mirror((x1, 0, x2, 0), centre)):
        rect(ly, top, "Metal3", sx1, strap_top - 0.5, sx2, hi)
        via_field(ly, top, "Via3", sx1, lo, sx2, hi)
    rect(ly, top, "Metal4", x1, lo, 2 * centre - x1, hi)
    label(ly, top, "Metal4", "OUT", centre - 2.0, lo, centre + 2.0, hi)

    # VSS: the TopMetal2 bars joined over the gap
    layer, (x1, y1, x2, y2) = ports["VSS"]
    rect(ly, top, "TopMetal2", x2 - 0.5, y1, 2 * centre - x2 + 0.5, y2)
    label(ly, top, "TopMetal2", "VSS", x1, y1, 2 * centre - x1, y2)
    return top


def metal_top_y(ly, matrix):
    """Top of the matrix's highest Metal3 or Metal4 shape, in um."""
    tops = [db.Region(matrix.begin_shapes_rec(ly.layer(*LAYERS[layer]))).bbox().top for layer in ("Metal3", "Metal4")]
    return round(max(tops) * DBU, 3)


def strap_top_y(ly, matrix, x1, x2):
    """Top of the matrix's Metal3 OUT strap, found under the pin's x range."""
    region = db.Region(matrix.begin_shapes_rec(ly.layer(*LAYERS["Metal3"]))).merged()
    probe = db.Region(db.Box(um(x1), matrix.bbox().bottom, um(x2), matrix.bbox().top))
    strap = (region & probe).bbox()
    if strap.empty():
        raise LayoutError("no Metal3 OUT strap under the OUT pin")
    return strap.top * DBU


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw ampdac_core: two matrices mirrored about the centre (klayout.db)")
    ap.add_argument("--sizing", default=str(sizing.SIZING_JSON))
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder of the GDS file")
    args = ap.parse_args(argv)
    ly = new_layout()
    matrix = draw_matrix(ly, sizing.read_unit(args.sizing), name="ampdac_core_matrix")
    top = draw_core(ly, matrix)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    top.write(str(out / "ampdac_core.gds"))
    bb = top.dbbox()
    print(f"ampdac_core: two matrices of {RING} x {RING} cells, {bb.width():.2f} x {bb.height():.2f} um "
          f"= {bb.width() * bb.height():.0f} um2 -> {out}/ampdac_core.gds")


if __name__ == "__main__":
    main()
