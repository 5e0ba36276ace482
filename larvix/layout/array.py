"""Layout of the 16x16 matrix ampdac_array with its dummy ring, drawn with klayout.db."""
import argparse
from pathlib import Path

import klayout.db as db

from larvix import placement, sizing
from larvix.layout.pcells import LAYERS, LayoutError, label, new_layout, rect
from larvix.layout.unit import draw_unit, flip, sw_tie, topvia1_boxes

ROOT = Path(__file__).resolve().parents[2]
N = placement.N
RING = N + 2

TRACK = 0.30          # control track width, Metal3 to Metal5
PITCH = 0.60          # channel track pitch
# Control tracks of a column, as x from its left edge: B takes the line in from the cell below
# and to the left, A takes it out to the cell above and to the right, C drops a binary cell's
# line to the bottom channel. The order B < C < A keeps the jogs of one row apart.
TRACKS_PLAIN = {"B": 1.25, "C": 1.95, "A": 2.65}
TRACKS_MIRRORED = {"B": 0.25, "C": 1.00, "A": 1.90}
SHIELD_HALF = 0.65    # Metal3 VSS shield over an RF line and the RF gate pads
RF_ESCAPE = 0.65      # RF leaves on Metal3 this far inside the last active column
TV2 = 0.90            # TopVia2 edge
TV2_PITCH = 2.50
SLIT = 2.00           # cut between VSS stripes (TM2.b)
CUT_COLUMNS = (7, 11)  # column edges of the cuts
TOP_BAR = 20.0        # height of the TopMetal2 bar that holds the VSS pin


def via(ly, cell, layer, x, y):
    rect(ly, cell, layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def vline(ly, cell, layer, x, y1, y2):
    rect(ly, cell, layer, x - TRACK / 2, min(y1, y2) - TRACK / 2, x + TRACK / 2, max(y1, y2) + TRACK / 2)


def hline(ly, cell, layer, y, x1, x2):
    rect(ly, cell, layer, min(x1, x2) - TRACK / 2, y - TRACK / 2, max(x1, x2) + TRACK / 2, y + TRACK / 2)


class Frame:
    """Ring positions (i, j) = (r + 1, c + 1) of map cell (r, c), in um of the array, and the
    unit's SW pad (x1, y1, x2, y2) in its own frame."""

    def __init__(self, cw, ch, sw):
        self.cw, self.ch, self.sw = cw, ch, sw
        self.pad_half = (sw[3] - sw[1]) / 2

    def track(self, j, kind):
        table = TRACKS_MIRRORED if j % 2 else TRACKS_PLAIN
        return round(j * self.cw + table[kind], 3)

    def pad_y(self, i):
        centre = (self.sw[1] + self.sw[3]) / 2
        local = self.ch - centre if i % 2 else centre
        return round(i * self.ch + local, 3)

    def pad_x(self, j):
        x1, x2 = self.sw[0], self.sw[2]
        if j % 2:
            x1, x2 = self.cw - x2, self.cw - x1
        return round(j * self.cw + x1, 3), round(j * self.cw + x2, 3)

    def boundary(self, b):
        return round(b * self.ch, 3)


def control_nets(m):
    """Net of each active cell's switch: T1..T15 and B0..B3, or VSS for the spare."""
    return {(r + 1, c + 1): ("VSS" if who == "spare" else who)
            for (r, c), who in m.owner.items() if who != "dummy"}


def draw_array(ly, unit, dummy, cw, ch, ports, m, shields=True, name="ampdac_array"):
    top = ly.create_cell(name)
    f = Frame(cw, ch, ports["SW"][1])
    nets = control_nets(m)

    # cells
    for i in range(RING):
        for j in range(RING):
            cell = unit if (i, j) in nets else dummy
            top.insert(db.CellInstArray(cell.cell_index(), flip(j, i, cw, ch)))

    # TopVia1 on every cell's VSS pad
    for i in range(RING):
        for j in range(RING):
            for tv in topvia1_boxes(ports):
                top.shapes(ly.layer(*LAYERS["TopVia1"])).insert(flip(j, i, cw, ch) * tv)

    bottom_drops, left_exits = route_cells(ly, top, f, nets, ports)
    channel_left = route_channels(ly, top, f, bottom_drops, left_exits)
    if shields:
        draw_shields(ly, top, f)
    draw_rf_out(ly, top, f, channel_left)
    draw_vss_plane(ly, top, RING * cw, RING * ch, cw)
    return top


def route_cells(ly, top, f, nets, ports):
    """Staircases along the diagonals; returns the drops into the bottom channel
    {net: [x]} and the exits into the left channel {net: y}."""
    bottom_drops, left_exits = {}, {}
    for (i, j), net in sorted(nets.items()):
        if net == "VSS":
            # the spare: SW held at VSS as in the dummy
            top.shapes(ly.layer(*LAYERS["Metal3"])).insert(flip(j, i, f.cw, f.ch) * sw_tie(ports))
            continue
        y, half = f.pad_y(i), f.pad_half
        px1, px2 = f.pad_x(j)
        if net.startswith("B"):
            c = f.track(j, "C")
            rect(ly, top, "Metal3", min(px1, c - TRACK / 2), y - half, max(px2, c + TRACK / 2), y + half)
            via(ly, top, "Via3", c, y)
            vline(ly, top, "Metal4", c, y, -1.0)
            bottom_drops.setdefault(net, []).append(c)
            continue
        b, a = f.track(j, "B"), f.track(j, "A")
        incoming = nets.get((i - 1, j - 1)) == net
        outgoing = nets.get((i + 1, j + 1)) == net
        x1 = min(px1, b - TRACK / 2)
        x2 = max(px2, a + TRACK / 2) if outgoing else max(px2, b + TRACK / 2)
        rect(ly, top, "Metal3", x1, y - half, x2, y + half)
        via(ly, top, "Via3", b, y)
        below = f.boundary(i)
        if incoming:
            vline(ly, top, "Metal4", b, below, y)
        elif i == 1:
            vline(ly, top, "Metal4", b, y, -1.0)
            bottom_drops.setdefault(net, []).append(b)
        elif j == 1:
            vline(ly, top, "Metal4", b, below, y)
            via(ly, top, "Via4", b, below)
            left_exits[net] = below
        else:
            raise LayoutError(f"cell {(i - 1, j - 1)} of {net} starts a diagonal inside the matrix")
        if outgoing:
            above = f.boundary(i + 1)
            via(ly, top, "Via3", a, y)
            vline(ly, top, "Metal4", a, y, above)
            nxt = f.track(j + 1, "B")
            via(ly, top, "Via4", a, above)
            via(ly, top, "Via4", nxt, above)
            hline(ly, top, "Metal5", above, a, nxt)
    return bottom_drops, left_exits


def channel_nets():
    return [f"B{k}" for k in range(4)] + [f"T{k}" for k in range(1, 16)]


def route_channels(ly, top, f, bottom_drops, left_exits):
    """Bottom channel of Metal3 tracks, one a net, fed by Metal4 drops; left channel of
    Metal4 verticals from the Metal5 exits down to the net's track; pins at the left end.
    Returns the left channel's outer edge."""
    order = channel_nets()
    missing = [n for n in order if n not in bottom_drops]
    if missing:
        raise LayoutError(f"no cell drives nets {missing}")
    track_y = {n: -1.2 - PITCH * k for k, n in enumerate(order)}
    exits = sorted(left_exits.items(), key=lambda kv: kv[1])
    column_x = {n: -1.2 - PITCH * k for k, (n, _) in enumerate(exits)}
    outer = min(column_x.values(), default=-1.2) - TRACK / 2
    left_end = outer - 3.45
    for n in order:
        y = track_y[n]
        xs = bottom_drops[n] + ([column_x[n]] if n in column_x else [])
        hline(ly, top, "Metal3", y, left_end, max(xs))
        for x in bottom_drops[n]:
            rect(ly, top, "Metal4", x - TRACK / 2, y - TRACK / 2, x + TRACK / 2, -1.0)
            via(ly, top, "Via3", x, y)
        label(ly, top, "Metal3", n, left_end - TRACK / 2, y - TRACK / 2, left_end + 0.5, y + TRACK / 2)
    for n, y_exit in exits:
        x = column_x[n]
        hline(ly, top, "Metal5", y_exit, x, f.track(1, "B"))
        via(ly, top, "Via4", x, y_exit)
        vline(ly, top, "Metal4", x, track_y[n], y_exit)
        via(ly, top, "Via3", x, track_y[n])
    return outer


def draw_shields(ly, top, f):
    """A Metal3 VSS strip over every RF line of the active rows, tied to the VSS pads on both
    sides at every VSS column edge."""
    x1 = f.cw - 0.20
    x2 = (N + 1) * f.cw - RF_ESCAPE - 0.25
    for b in range(2, RING - 1, 2):
        y = f.boundary(b)
        rect(ly, top, "Metal3", x1, y - SHIELD_HALF, x2, y + SHIELD_HALF)
        for k in range(2, RING - 1, 2):
            x = k * f.cw
            rect(ly, top, "Metal3", x - 0.80, y - 1.00, x + 0.80, y + 1.00)


def draw_rf_out(ly, top, f, channel_left):
    """RF lines join on a Metal4 strap right of the ring, OUT lines on a Metal3 strap left of
    the control channel, so that RF never crosses OUT."""
    right = RING * f.cw
    x_rf = right + 1.10
    for b in range(2, RING - 1, 2):
        y = f.boundary(b)
        x0 = (N + 1) * f.cw - RF_ESCAPE
        via(ly, top, "Via2", x0 + 0.20, y)
        rect(ly, top, "Metal3", x0, y - 0.30, x_rf + 0.50, y + 0.30)
        via(ly, top, "Via3", x_rf, y)
    rect(ly, top, "Metal4", x_rf - 0.50, f.boundary(2) - 0.30, x_rf + 0.50, f.boundary(RING - 2) + 0.30)
    label(ly, top, "Metal4", "RF", x_rf - 0.50, f.boundary(RING // 2) - 0.30, x_rf + 0.50, f.boundary(RING // 2) + 0.30)

    x_out = channel_left - 0.60
    for b in range(1, RING, 2):
        y = f.boundary(b)
        rect(ly, top, "Metal2", x_out - 1.00, y - 0.30, 0.0, y + 0.30)
        for x in (x_out - 0.75, x_out - 0.25):
            via(ly, top, "Via2", x, y)
    y_mid = f.boundary(RING // 2 + 1)
    rect(ly, top, "Metal3", x_out - 1.00, f.boundary(1) - 0.30, x_out, f.boundary(RING - 1) + 0.30)
    label(ly, top, "Metal3", "OUT", x_out - 1.00, y_mid - 0.30, x_out, y_mid + 0.30)


def stripes_between(start, stop, cuts, gap):
    """Pieces of [start, stop] left by cuts of the given gap centred on each cut."""
    edges = [start] + list(cuts) + [stop]
    out = []
    for k in range(len(edges) - 1):
        a = edges[k] + (gap / 2 if k else 0.0)
        b = edges[k + 1] - (gap / 2 if k < len(edges) - 2 else 0.0)
        if b - a > 30.0:
            raise LayoutError(f"VSS stripe {a:.2f}..{b:.2f} um is wider than 30 um (Slt.c)")
        out.append((round(a, 3), round(b, 3)))
    return out


def draw_vss_plane(ly, top, width, height, cw):
    """TopMetal1 and TopMetal2 over the whole ring in vertical stripes, TopVia2 on a grid in
    each, and a TopMetal2 bar along the top edge that joins them and holds the VSS pin."""
    x1, y1, x2, y2 = -0.5, -0.5, width + 0.5, height + 0.5
    # Metal wider than 30 um needs slits (Slt.c), so both planes are cut into stripes along
    # the current's path; the cuts lie on OUT column edges, clear of the TopVia1s.
    bar = y2 - TOP_BAR
    for a, b in stripes_between(x1, x2, [round(k * cw, 3) for k in CUT_COLUMNS], SLIT):
        rect(ly, top, "TopMetal1", a, y1, b, y2)
        rect(ly, top, "TopMetal2", a, y1, b, bar)
        place_topvia2(ly, top, a, y1, b, y2)
    rect(ly, top, "TopMetal2", x1, bar, x2, y2)
    label(ly, top, "TopMetal2", "VSS", x1, bar, x2, y2)


def place_topvia2(ly, top, x1, y1, x2, y2):
    """TopVia2 on a 2.5 um grid, 0.5 um inside the stripe (TV2.c, TV2.d)."""
    nx = int((x2 - x1 - 1.0 - TV2) // TV2_PITCH) + 1
    ny = int((y2 - y1 - 1.0 - TV2) // TV2_PITCH) + 1
    # origins on the 0.05 um grid, rounded inwards
    ox = round(int((x1 + (x2 - x1 - (nx - 1) * TV2_PITCH - TV2) / 2) * 20 + 0.5) / 20, 2)
    oy = round(int((y1 + (y2 - y1 - (ny - 1) * TV2_PITCH - TV2) / 2) * 20 + 0.5) / 20, 2)
    for kx in range(nx):
        for ky in range(ny):
            x, y = round(ox + kx * TV2_PITCH, 2), round(oy + ky * TV2_PITCH, 2)
            if x - x1 < 0.5 or y - y1 < 0.5 or x2 - x - TV2 < 0.5 or y2 - y - TV2 < 0.5:
                raise LayoutError("TopVia2 closer than 0.5 um to the plane's edge (TV2.c)")
            rect(ly, top, "TopVia2", x, y, x + TV2, y + TV2)


def draw_matrix(ly, sizes, name="ampdac_array", shields=True):
    """The unit, its dummy and the matrix of them placed by the map."""
    unit, cw, ch, ports = draw_unit(ly, *sizes)
    dummy, *_ = draw_unit(ly, *sizes, name="ampdac_dummy", dummy=True)
    m = placement.build_map()
    placement.check_map(m)
    return draw_array(ly, unit, dummy, cw, ch, ports, m, shields=shields, name=name)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Draw ampdac_array: 16x16 units in a dummy ring (klayout.db)")
    ap.add_argument("--sizing", default=str(sizing.SIZING_JSON))
    ap.add_argument("--out", default=str(ROOT / "build" / "gds"), help="folder of the GDS file")
    ap.add_argument("--no-shields", action="store_true", help="leave out the VSS shields over RF")
    args = ap.parse_args(argv)
    ly = new_layout()
    top = draw_matrix(ly, sizing.read_unit(args.sizing), shields=not args.no_shields)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    top.write(str(out / "ampdac_array.gds"))
    bb = top.dbbox()
    print(f"ampdac_array: {RING} x {RING} cells, "
          f"{bb.width():.2f} x {bb.height():.2f} um = {bb.width() * bb.height():.0f} um2"
          f"{', no shields' if args.no_shields else ''} -> {out}/ampdac_array.gds")


if __name__ == "__main__":
    main()
