"""Layout of the block ampdac: the core, the routed logic under it, straps and supplies (klayout.db)."""
import argparse
from pathlib import Path

import klayout.db as db

from larvix.blockschematic import DAC_PORTS
from larvix.layout.pcells import DBU, LAYERS, PIN, TEXT, LayoutError, label, new_layout, read_cell, rect
from larvix.schematic import CONTROLS, core_port

ROOT = Path(__file__).resolve().parents[2]
LOGIC_GDS = ROOT / "build" / "logic" / "results" / "ihp-sg13g2" / "ampdac_logic" / "base" / "6_final.gds"

GAP = 1.0             # logic's top edge below the core's lowest track
STRAP = 0.30          # Metal2 strap width, as the core's tracks
CUT = 0.19
SUPPLY_BAR = (4.0, 10.0)   # TopMetal2 VDD bar, in y above the logic's bottom edge
VSS_BAR = 2.0         # TopMetal1 bar under the core's VSS plane
TV2 = 0.90            # TopVia2 edge
TV2_ENCLOSURE = 0.50  # TopMetal enclosure of TopVia2 (TV2.c, TV2.d)
TV2_SPACE = 1.06      # TopVia2 spacing (TV2.b)


def control_lines():
    """Logic output port -> core control port it is strapped to."""
    return {core_port(bank, net): core_port(bank, net) for bank in "AB" for net in CONTROLS}


def ports_of(ly, cell):
    """{label: (layer, box in um)} of the cell's own labels, each over exactly one pin box."""
    found = {}
    for layer in TEXT:
        pins = [s.box for s in cell.shapes(ly.layer(*PIN[layer])).each() if s.is_box()]
        for shape in cell.shapes(ly.layer(*TEXT[layer])).each():
            point = shape.text.trans.disp
            hit = [b for b in pins if b.contains(point)]
            if len(hit) != 1:
                raise LayoutError(f"label {shape.text.string} of {cell.name} has {len(hit)} pin boxes under it")
            b = hit[0]
            found[shape.text.string] = (layer, (b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU))
    return found


def copy_cell(ly, gds, name):
    """A cell and its hierarchy read from a GDS file into the layout."""
    _, source = read_cell(gds, name)
    cell = ly.create_cell(name)
    cell.copy_tree(source)
    return cell


def strip_labels(ly, cell):
    """Texts of the cell and its children go: the block's own labels name its nets, and a
    subcell's pin text on a net of another name would give that net two names."""
    for index in [cell.cell_index()] + list(cell.called_cells()):
        child = ly.cell(index)
        for layer in TEXT.values():
            child.shapes(ly.layer(*layer)).clear()


def track_extent(ly, cell, x, y):
    """x range, in um, of the Metal3 track through a point of the cell, within the track's
    own height."""
    band = db.Box(cell.bbox().left, round((y - STRAP / 2) / DBU), cell.bbox().right, round((y + STRAP / 2) / DBU))
    region = (db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS["Metal3"]))) & db.Region(band)).merged()
    point = db.Region(db.Box(round(x / DBU) - 1, round(y / DBU) - 1, round(x / DBU) + 1, round(y / DBU) + 1))
    hit = list(region.interacting(point).each())
    if len(hit) != 1:
        raise LayoutError(f"no single Metal3 track at ({x:.3f}, {y:.3f}) of {cell.name}")
    b = hit[0].bbox()
    return b.left * DBU, b.right * DBU


def via2(ly, cell, x, y):
    rect(ly, cell, "Via2", round(x - CUT / 2, 3), round(y - CUT / 2, 3), round(x + CUT / 2, 3), round(y + CUT / 2, 3))


def topvia2_column(ly, cell, x1, x2, y1, y2):
    """TopVia2 cuts in one column inside the overlap of a strap and a bar."""
    pitch = TV2 + TV2_SPACE
    centre = round((x1 + x2) / 2 * 200) / 200
    n = int((y2 - y1 - 2 * TV2_ENCLOSURE - TV2) // pitch) + 1
    if x2 - x1 < TV2 + 2 * TV2_ENCLOSURE or n < 1:
        raise LayoutError(f"no room for TopVia2 in {x1:.2f}..{x2:.2f} x {y1:.2f}..{y2:.2f}")
    start = round(((y1 + y2) - (n - 1) * pitch - TV2) / 2 * 200) / 200
    for k in range(n):
        y = round(start + k * pitch, 3)
        rect(ly, cell, "TopVia2", round(centre - TV2 / 2, 3), y, round(centre + TV2 / 2, 3), round(y + TV2, 3))


def draw_block(ly, core, logic, name="ampdac"):
    core_ports = ports_of(ly, core)
    logic_ports = ports_of(ly, logic)
    top = ly.create_cell(name)

    # logic centred under the core, its top edge a gap below the lowest track
    core_box = core.dbbox()
    centre = (core_ports["A_B[0]"][1][0] + core_ports["B_B[0]"][1][2]) / 2
    boundary = logic_boundary(ly, logic)
    x0 = round((centre - (boundary[0] + boundary[2]) / 2) * 200) / 200
    y0 = round((core_box.bottom - GAP - boundary[3]) * 200) / 200
    top.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    top.insert(db.CellInstArray(logic.cell_index(), db.Trans(round(x0 / DBU), round(y0 / DBU))))
    logic_top = round(y0 + boundary[3], 3)

    # straps: logic pin straight up to its track, Via2 onto the track's Metal3
    for source, target in control_lines().items():
        layer, (px1, _, px2, _) = logic_ports[source]
        if layer != "Metal2":
            raise LayoutError(f"logic pin {source} is on {layer}, not Metal2")
        x = round(x0 + (px1 + px2) / 2, 3)
        _, (_, ty1, _, ty2) = core_ports[target]
        y = round((ty1 + ty2) / 2, 3)
        track = track_extent(ly, core, core_ports[target][1][0] + 0.01, y)
        if not track[0] + STRAP < x < track[1] - STRAP:
            raise LayoutError(f"strap of {source} at x {x:.2f} misses the track of {target} "
                              f"({track[0]:.2f}..{track[1]:.2f})")
        rect(ly, top, "Metal2", x - STRAP / 2, logic_top, x + STRAP / 2, y + STRAP / 2)
        via2(ly, top, x, y)

    # VSS: the logic's TopMetal1 straps up to a bar under the core's plane
    vss = supply_straps(ly, logic, logic_ports, "VSS", x0)
    plane_left, plane_bottom, plane_right, _ = tm1_plane(ly, core)
    bar_left = min(min(a for a, _ in vss), plane_left)
    bar_right = max(max(b for _, b in vss), plane_right)
    rect(ly, top, "TopMetal1", bar_left, plane_bottom - VSS_BAR, bar_right, plane_bottom)
    for a, b in vss:
        rect(ly, top, "TopMetal1", a, logic_top, b, plane_bottom - VSS_BAR)

    # VDD: a TopMetal2 bar over the logic, TopVia2 onto each VDD strap
    vdd = supply_straps(ly, logic, logic_ports, "VDD", x0)
    y1, y2 = round(y0 + SUPPLY_BAR[0], 3), round(y0 + SUPPLY_BAR[1], 3)
    left, right = min(a for a, _ in vdd), max(b for _, b in vdd)
    rect(ly, top, "TopMetal2", left, y1, right, y2)
    for a, b in vdd:
        topvia2_column(ly, top, a, b, y1, y2)
    label(ly, top, "TopMetal2", "VDD", left, y1, right, y2)

    # the block's other pins on the core's and the logic's own pin boxes
    for net in ("OUT", "RF", "VSS"):
        layer, b = core_ports[net]
        label(ly, top, layer, net, *b)
    for net in ["CLK", "INTERP"] + [f"D[{k}]" for k in range(8)]:
        layer, (a, b, c, d) = logic_ports[net]
        label(ly, top, layer, net, round(x0 + a, 3), round(y0 + b, 3), round(x0 + c, 3), round(y0 + d, 3))

    strip_labels(ly, core)
    strip_labels(ly, logic)
    return top


def logic_boundary(ly, logic):
    """The logic's die, from its placement boundary."""
    region = db.Region(logic.begin_shapes_rec(ly.layer(189, 4)))
    if region.is_empty():
        raise LayoutError(f"{logic.name} has no placement boundary (189/4)")
    b = region.bbox()
    return b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU


def supply_straps(ly, logic, logic_ports, net, x0):
    """x ranges, in the block, of the logic's TopMetal1 straps of one supply net. The flow
    labels one strap of each net, and the straps of VDD and VSS alternate."""
    layer, (a, _, c, _) = logic_ports[net]
    if layer != "TopMetal1":
        raise LayoutError(f"logic supply {net} is on {layer}, not TopMetal1")
    region = db.Region(logic.begin_shapes_rec(ly.layer(*LAYERS["TopMetal1"]))).merged()
    straps = sorted((p.bbox().left * DBU, p.bbox().right * DBU) for p in region.each())
    labelled = [k for k, (s, e) in enumerate(straps) if s <= (a + c) / 2 <= e]
    if len(labelled) != 1:
        raise LayoutError(f"no single TopMetal1 strap under the logic's {net} label")
    return [(round(x0 + s, 3), round(x0 + e, 3)) for k, (s, e) in enumerate(straps) if (k - labelled[0]) % 2 == 0]


def tm1_plane(ly, core):
    region = db.Region(core.begin_shapes_rec(ly.layer(*LAYERS["TopMetal1"])))
    if region.is_empty():
        raise LayoutError(f"{core.name} has no TopMetal1 VSS plane")
    b = region.bbox()
    return b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw the block ampdac: core, routed logic, straps and supplies (klayout.db)")
    ap.add_argument("--core", default=str(ROOT / "build" / "gds" / "ampdac_core.gds"))
    ap.add_argument("--logic", default=str(LOGIC_GDS))
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder of the GDS file")
    args = ap.parse_args(argv)
    ly = new_layout()
    core = copy_cell(ly, args.core, "ampdac_core")
    logic = copy_cell(ly, args.logic, "ampdac_logic")
    top = draw_block(ly, core, logic)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    top.write(str(out / "ampdac.gds"))
    bb = top.dbbox()
    print(f"ampdac: core and logic, {bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2 "
          f"-> {out}/ampdac.gds")


if __name__ == "__main__":
    main()
