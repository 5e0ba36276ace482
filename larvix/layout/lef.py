"""LEF abstract of the block from its GDS (klayout.db)."""
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from larvix.blockschematic import DAC_DIRECTIONS, DAC_PORTS
from larvix.layout.block import ROOT, ports_of
from larvix.layout.pcells import DBU, KIT, LAYERS, PIN, TEXT, LayoutError, read_cell

GRID = 5            # manufacturing grid, in database units
METALS = list(PIN)  # Metal1 up to TopMetal2
DIRECTIONS = {port: {"in": "INPUT", "out": "OUTPUT"}.get(DAC_DIRECTIONS[port], "INOUT") for port in DAC_PORTS}
USES = {"VDD": "POWER", "VSS": "GROUND", "OUT": "ANALOG", "RF": "ANALOG"}


def tech_lef():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set: the kit's technology LEF lives under $PDK_ROOT/" + KIT)
    path = Path(root) / KIT / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
    if not path.is_file():
        raise LayoutError(f"missing {path}")
    return path


def routing_layers(path):
    """{name: largest spacing in um} of the routing layers of a technology LEF."""
    layers = {}
    for name, body in re.findall(r"^LAYER (\S+)\s*\n(.*?)^END \1\b", path.read_text(), re.M | re.S):
        if re.search(r"^\s*TYPE\s+ROUTING\b", body, re.M):
            values = re.findall(r"^\s*SPACING\s+([\d.]+)", body, re.M)
            # spacing table rows: a width, then one spacing per run length
            for row in re.findall(r"^\s*WIDTH\s+[\d.]+((?:\s+[\d.]+)+)", body, re.M):
                values += row.split()
            layers[name] = max(float(v) for v in values)
    return layers


def micron(n):
    if n % GRID:
        raise LayoutError(f"{n * DBU:.3f} um is off the kit's {GRID * DBU} um grid")
    return f"{n * DBU:.3f}"


def rect(b):
    return f"RECT {micron(b.left)} {micron(b.bottom)} {micron(b.right)} {micron(b.top)} ;"


def shapes_of(region):
    """Rectangles of a region, or polygons where a piece is no rectangle, in a fixed order."""
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    lines = []
    for piece in pieces.each():
        if piece.is_box():
            b = piece.bbox()
            lines.append(((b.left, b.bottom, b.right, b.top), rect(b)))
        else:
            points = list(piece.each_point_hull())
            text = " ".join(f"{micron(p.x)} {micron(p.y)}" for p in points)
            lines.append(((points[0].x, points[0].y, 0, 0), f"POLYGON {text} ;"))
    return [line for _, line in sorted(lines)]


def pins_of(ly, cell, layers):
    """{port: (layer, box in database units)}, each port checked against the table."""
    for index in ly.layer_indexes():
        info = ly.get_info(index)
        texts = [shape.text.string for shape in cell.shapes(index).each(db.Shapes.STexts)]
        if texts and (info.layer, info.datatype) not in TEXT.values():
            raise LayoutError(f"label {texts[0]} of {cell.name} is on layer {info}, which has no LEF layer")
    pins = {}
    for port, (layer, box) in ports_of(ly, cell).items():
        if layer not in layers:
            raise LayoutError(f"pin {port} is on {layer}, which the technology LEF lacks")
        pins[port] = layer, db.Box(*(round(v / DBU) for v in box))
    unknown = sorted(set(pins) - set(DIRECTIONS))
    if unknown:
        raise LayoutError(f"labels {' '.join(unknown)} of {cell.name} are no ports of the block")
    missing = [port for port in DIRECTIONS if port not in pins]
    if missing:
        raise LayoutError(f"ports {' '.join(missing)} have no label in {cell.name}")
    return pins


def obstructions(ly, cell, pins, outline, layers):
    """{layer: OBS lines} of every metal the cell draws, and the layers covered whole. A layer
    below every pin off the outline's edge is covered, as no route to a pin passes through it;
    the layers from there up keep their own shapes, so that routes can reach the inner pins."""
    inner = [METALS.index(layer) for layer, b in pins.values()
             if outline.left < b.left and b.right < outline.right and outline.bottom < b.bottom and b.top < outline.top]
    lowest = min(inner, default=len(METALS))
    found, covered = {}, []
    for level, layer in enumerate(METALS):
        drawn = db.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer])))
        if drawn.is_empty():
            continue
        if layer not in layers:
            raise LayoutError(f"{cell.name} draws on {layer}, which the technology LEF lacks")
        own = db.Region([b for name, b in pins.values() if name == layer])
        if level < lowest:
            # The cover is as wide as the block, so the cut around a pin takes the layer's widest
            # spacing; the metal drawn in the cut stays an obstruction.
            space = round(layers[layer] / DBU)
            found[layer] = shapes_of((db.Region(outline) - own.sized(space)) + (drawn - own))
            covered.append(layer)
        else:
            found[layer] = shapes_of(drawn - own)
    return found, covered


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def abstract(gds, name):
    """The LEF text of one cell of a GDS file."""
    ly, cell = read_cell(gds, name)
    if abs(ly.dbu - DBU) > 1e-9:
        raise LayoutError(f"{gds} has a database unit of {ly.dbu} um, not {DBU}")
    outline = cell.bbox()
    if outline.empty():
        raise LayoutError(f"cell {name} of {gds} is empty")
    layers = routing_layers(tech_lef())
    pins = pins_of(ly, cell, layers)
    obstruction, covered = obstructions(ly, cell, pins, outline, layers)
    drawn = [layer for layer in obstruction if layer not in covered]

    lines = [f"# generated by larvix.layout.lef (make lef) from {shown(gds)}; do not edit",
             f"# outline: bounding box of cell {name} over all layers, {micron(outline.left)} {micron(outline.bottom)} "
             f"{micron(outline.right)} {micron(outline.top)} in the GDS",
             f"# obstructions: {' '.join(covered) or 'no layer'} cover the outline, {' '.join(drawn) or 'no layer'} "
             "as drawn, less the pins",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {name}", "  CLASS BLOCK ;",
             f"  ORIGIN {micron(-outline.left)} {micron(-outline.bottom)} ;",
             f"  FOREIGN {name} ;",
             f"  SIZE {micron(outline.width())} BY {micron(outline.height())} ;",
             "  SYMMETRY X Y ;"]
    for port in DIRECTIONS:
        layer, b = pins[port]
        lines += [f"  PIN {port}", f"    DIRECTION {DIRECTIONS[port]} ;", f"    USE {USES.get(port, 'SIGNAL')} ;",
                  "    PORT", f"      LAYER {layer} ;", f"        {rect(b)}", "    END", f"  END {port}"]
    lines.append("  OBS")
    for layer, shapes in obstruction.items():
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {shape}" for shape in shapes]
    lines += ["  END", f"END {name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="LEF abstract of a block from its GDS (klayout.db)")
    ap.add_argument("gds")
    ap.add_argument("--cell", default="ampdac")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    try:
        text = abstract(args.gds, args.cell)
    except LayoutError as err:
        print(f"lef: {err}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    shapes = text.count("\n      RECT") + text.count("\n      POLYGON")
    print(f"{args.cell}: {len(DIRECTIONS)} pins, {shapes} OBS shapes, {len(text.encode())} bytes -> {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
