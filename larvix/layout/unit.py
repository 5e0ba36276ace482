"""Layout of the DAC unit cell ampdac_unit and its 3x3 tile, drawn with klayout.db."""
import argparse
import math
from pathlib import Path

import klayout.db as db

from larvix import sizing
from larvix.layout.pcells import (DBU, LAYERS, LayoutError, box, boxes, label, new_layout,
                                  pcell, rect, shapes_bbox, um)

ROOT = Path(__file__).resolve().parents[2]

RF_HALF = 0.36    # half width of the shared RF line (Metal2)
OUT_HALF = 0.30   # half width of the shared OUT line (Metal2)
YA = 0.75         # bottom of the device diffusion
VSS_PAD = 0.80    # width of the VSS via-stack pads at the left edge
TV1_X = 0.47      # centre of the TopVia1 room, 0.1 um inside the pad (TV1.c) and 0.52 um
                  # from the twin in the column flipped beside (TV1.b 0.42)
DUMMY_GAP = 0.21  # RF cut between a dummy and its neighbour (M2.b)
X_CS = 1.00       # left edge of the CS diffusion (ptap 0..0.78, pSD to 0.81, pSD.d 0.18)


def snap_up(x, step=0.1):
    """x rounded up to the frame's 0.1 um step."""
    return round(math.ceil(x / step - 1e-9) * step, 3)


def gate_x(ly, cell):
    """Left and right x of a PCell's gate poly, in um."""
    x1, _, x2, _ = shapes_bbox(ly, cell, "GatPoly")
    return x1, x2


def draw_unit(ly, cs_w, cs_l, sw_w, sw_l, name="ampdac_unit", dummy=False):
    """The unit, or with dummy=True the same devices with RF and SW tied to VSS and the RF
    line stopped short of the OUT edge, so that the dummy's RF is cut from its neighbour's."""
    if abs(cs_w - sw_w) > 1e-9:
        raise LayoutError("the unit's frame assumes equal CS and switch widths")
    w = cs_w
    top = ly.create_cell(name)
    cs = pcell(ly, "nmos", w=f"{cs_w}u", l=f"{cs_l}u", ng="1")
    sw = pcell(ly, "nmos", w=f"{sw_w}u", l=f"{sw_l}u", ng="1")
    tie = pcell(ly, "ptap1", w="0.78u", l=f"{w}u")

    # The switch is shifted so that its source contacts land on the CS drain contacts.
    cs_cont = boxes(ly, cs, "Cont")
    sw_cont = boxes(ly, sw, "Cont")
    shift = max(c[0] for c in cs_cont) - min(c[0] for c in sw_cont)
    x_sw = X_CS + shift
    top.insert(db.CellInstArray(cs.cell_index(), db.Trans(db.Point(um(X_CS), um(YA)))))
    top.insert(db.CellInstArray(sw.cell_index(), db.Trans(db.Point(um(x_sw), um(YA)))))
    tx1, ty1, tx2, ty2 = shapes_bbox(ly, tie, "Activ")
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Point(um(-tx1), um(YA - ty1)))))

    g1, g2 = gate_x(ly, cs)
    cs_g1, cs_g2 = X_CS + g1, X_CS + g2
    s1, s2 = gate_x(ly, sw)
    sw_g1, sw_g2 = x_sw + s1, x_sw + s2
    d_x1 = max(c[0] for c in sw_cont) + x_sw          # switch drain contact column
    act_right = x_sw + shapes_bbox(ly, sw, "Activ")[2]
    ytop = YA + w

    # SW stack and frame height
    sw_y1 = ytop + 0.20
    sw_m2_y2 = sw_y1 + 0.48
    ch = snap_up(sw_m2_y2 + 0.24 + OUT_HALF)
    # The right edge lies 0.4 um past the drain's Metal1, which ends 0.07 um past the
    # diffusion, to keep the twin flipped in x clear of both (Act.b 0.21, M1.b 0.18).
    cw = snap_up(act_right + 0.07 + 0.40)

    # RF gate to the RF line
    gc = (cs_g1 + cs_g2) / 2
    px1, px2 = min(cs_g1, gc - 0.15), max(cs_g2, gc + 0.15)
    if YA - 0.46 < 0.14:
        raise LayoutError("RF contact too close to the diffusion (Cnt.e)")
    rect(ly, top, "GatPoly", px1, 0.23, px2, YA)
    rect(ly, top, "Cont", gc - 0.08, 0.30, gc + 0.08, 0.46)
    rect(ly, top, "Metal1", px1, 0.0, px2, 0.51)
    # Via1 sits 0.12 um off the edge to be 0.24 um from its twin in the row flipped below (V1.b).
    rect(ly, top, "Via1", gc - 0.095, 0.12, gc + 0.095, 0.31)
    rect(ly, top, "Metal2", 0.0, 0.0, cw - (DUMMY_GAP if dummy else 0.0), RF_HALF)

    # VSS strap and via stack
    rect(ly, top, "Metal1", 0.0, YA, X_CS + 0.23, ytop)
    # The pads run the frame's height between the RF and OUT lines (0.24 um off them, Mn.e),
    # so the stack's vias, which are shared with the twin across the VSS edge, are many.
    pad_y1, pad_y2 = RF_HALF + 0.24, ch - OUT_HALF - 0.24
    for lay in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5"):
        rect(ly, top, lay, 0.0, pad_y1, VSS_PAD, pad_y2)
    # Vias sit 0.115 um off the edge to be 0.23 um from their twins in the column beside
    # (Vn.b). With the twin's they make four columns, so the rows keep 0.29 um apart (Vn.b1).
    rows = int((pad_y2 - pad_y1 - 0.29) // 0.48) + 1
    first = (pad_y1 + pad_y2) / 2 - 0.24 * (rows - 1)
    for via in ("Via1", "Via2", "Via3", "Via4"):
        for cx in (0.21, 0.62):
            for k in range(rows):
                cy = round(first + 0.48 * k, 3)
                rect(ly, top, via, cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)

    # OUT strap to the OUT line
    rect(ly, top, "Metal1", d_x1, YA, d_x1 + 0.30, ytop)
    vx = d_x1 + 0.06
    n_v = max(1, int((w - 0.10) // 0.41))
    for k in range(n_v):
        y0 = YA + 0.10 + 0.41 * k
        rect(ly, top, "Via1", vx, y0, vx + 0.19, y0 + 0.19)
    rect(ly, top, "Metal2", d_x1 + 0.01, YA, cw, ch)
    rect(ly, top, "Metal2", 0.0, ch - OUT_HALF, cw, ch)

    # SW stack up to Metal3
    # The gate pad's Metal1 runs to the left to stay clear of the drain column.
    if sw_g2 - 0.30 - cs_g2 < 0.18:
        raise LayoutError("SW gate pad too close to the CS gate (Gat.b)")
    rect(ly, top, "GatPoly", sw_g2 - 0.30, ytop + 0.18, sw_g2, ytop + 0.50)
    rect(ly, top, "GatPoly", sw_g1, ytop, sw_g2, ytop + 0.50)
    ccx = sw_g2 - 0.15
    rect(ly, top, "Cont", ccx - 0.08, ytop + 0.26, ccx + 0.08, ytop + 0.42)
    sx1 = cs_g1 + 0.26
    rect(ly, top, "Metal1", sx1, sw_y1, ccx + 0.13, sw_y1 + 0.40)
    rect(ly, top, "Via1", sx1 + 0.055, sw_y1 + 0.06, sx1 + 0.245, sw_y1 + 0.25)
    rect(ly, top, "Metal2", sx1, sw_y1, sx1 + 0.30, sw_m2_y2)
    rect(ly, top, "Via2", sx1 + 0.055, sw_y1 + 0.23, sx1 + 0.245, sw_y1 + 0.42)
    rect(ly, top, "Metal3", sx1, sw_y1, sx1 + 0.30, sw_m2_y2)
    if dummy:
        # RF gate pad to the VSS strap, SW pad to the VSS pad
        rect(ly, top, "Metal1", 0.50, 0.0, px1 + 0.10, 0.51)
        rect(ly, top, "Metal1", 0.50, 0.0, X_CS + 0.23, YA + 0.05)
    ports = {"RF": ("Metal2", (0.0, 0.0, cw, RF_HALF)),
             "VSS": ("Metal5", (0.0, pad_y1, VSS_PAD, pad_y2)),
             "OUT": ("Metal2", (0.0, ch - OUT_HALF, cw, ch)),
             "SW": ("Metal3", (sx1, sw_y1, sx1 + 0.30, sw_m2_y2))}
    if dummy:
        top.shapes(ly.layer(*LAYERS["Metal3"])).insert(sw_tie(ports))
    else:
        for port, (layer, xy) in ports.items():
            label(ly, top, layer, port, *xy)
    return top, cw, ch, ports


def sw_tie(ports):
    """Metal3 from the SW pad across to the VSS pad, which holds SW at VSS (dummy, spare)."""
    _, (x1, y1, x2, y2) = ports["SW"]
    _, (_, vss_y1, _, vss_y2) = ports["VSS"]
    if not (vss_y1 <= y1 and y2 <= vss_y2):
        raise LayoutError("the VSS pad does not reach the SW pad's height")
    return box(0.0, y1, x2, y2)


def topvia1_boxes(ports):
    """TopVia1 cuts on the unit's Metal5 VSS pad, 0.42 um apart (TV1.b) and 0.1 um inside it
    (TV1.c)."""
    _, (_, y1, _, y2) = ports["VSS"]
    rows = int((y2 - y1 - 0.62) // 0.84) + 1
    first = (y1 + y2) / 2 - 0.42 * (rows - 1)
    return [box(TV1_X - 0.21, round(first + 0.84 * k - 0.21, 3), TV1_X + 0.21, round(first + 0.84 * k + 0.21, 3))
            for k in range(rows)]


def flip(c, r, cw, ch):
    """Placement of tile (c, r): odd columns mirrored in x, odd rows mirrored in y, so that
    neighbours share the VSS edge, the OUT strap, the RF line and the OUT line."""
    mx, my = c % 2 == 1, r % 2 == 1
    x0 = um((c + 1) * cw) if mx else um(c * cw)
    y0 = um((r + 1) * ch) if my else um(r * ch)
    if mx and my:
        return db.Trans(2, False, x0, y0)
    if mx:
        return db.Trans(2, True, x0, y0)
    if my:
        return db.Trans(0, True, x0, y0)
    return db.Trans(0, False, x0, y0)


def draw_tile(ly, unit, ports, cw, ch, n=3, name="ampdac_unit_tile"):
    """n x n units, flipped as in the matrix, with its own port labels: OUT and RF on the
    bottom-left unit, VSS on the TopMetal1 plane, and SW1..SW(n*n) numbered row by row
    from the bottom left."""
    top = ly.create_cell(name)
    for r in range(n):
        for c in range(n):
            t = flip(c, r, cw, ch)
            top.insert(db.CellInstArray(unit.cell_index(), t))
            sw = t * box(*ports["SW"][1])
            label(ly, top, "Metal3", f"SW{r * n + c + 1}", *[v * DBU for v in
                  (sw.left, sw.bottom, sw.right, sw.top)])
    # RF and OUT straps right of the last column
    x_rf = n * cw + 0.40
    x_out = x_rf + 0.80
    for k in range(n + 1):
        y = k * ch
        half = RF_HALF if k % 2 == 0 else OUT_HALF
        y1, y2 = max(0.0, y - half), min(n * ch, y + half)
        xs = x_rf if k % 2 == 0 else x_out
        rect(ly, top, "Metal2", n * cw, y1, xs + 0.40, y2)
        yc = (y1 + y2) / 2
        rect(ly, top, "Via2", xs + 0.105, yc - 0.095, xs + 0.295, yc + 0.095)
    rect(ly, top, "Metal3", x_rf, 0.0, x_rf + 0.40, n * ch)
    rect(ly, top, "Metal3", x_out, 0.0, x_out + 0.40, n * ch)
    # VSS plane and TopVia1s
    for r in range(n):
        for c in range(n):
            for tv in topvia1_boxes(ports):
                top.shapes(ly.layer(*LAYERS["TopVia1"])).insert(flip(c, r, cw, ch) * tv)
    # The plane reaches 0.5 um past the frame, since TopMetal1 encloses TopVia1 by 0.42 um
    # (TV1.d).
    rect(ly, top, "TopMetal1", -0.5, -0.5, n * cw + 0.5, n * ch + 0.5)
    label(ly, top, "TopMetal1", "VSS", -0.5, -0.5, n * cw + 0.5, 1.5)
    for port in ("OUT", "RF"):
        layer, (x1, y1, x2, y2) = ports[port]
        label(ly, top, layer, port, x1, y1, x2, y2)
    return top


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw ampdac_unit and its 3x3 tile (klayout.db, SG13_dev PCells)")
    ap.add_argument("--sizing", default=str(sizing.SIZING_JSON))
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder of the GDS files")
    args = ap.parse_args(argv)
    sizes = sizing.read_unit(args.sizing)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    ly = new_layout()
    unit, cw, ch, ports = draw_unit(ly, *sizes)
    ly.write(str(out / "ampdac_unit.gds"))
    tile = draw_tile(ly, unit, ports, cw, ch)
    tile.write(str(out / "ampdac_unit_tile.gds"))
    print(f"ampdac_unit: CS {sizes[0]}/{sizes[1]} um, switch {sizes[2]}/{sizes[3]} um, "
          f"frame {cw:.2f} x {ch:.2f} um = {cw * ch:.2f} um2 -> {out}/ampdac_unit.gds")
    print(f"ampdac_unit_tile: 3 x 3 units flipped as in the matrix -> {out}/ampdac_unit_tile.gds")


if __name__ == "__main__":
    main()
