"""Dummy ring of ampdac_array: a like dummy beside every edge unit."""
import argparse
import re
import sys
from collections import namedtuple

import klayout.db as db
import numpy as np

from larvix.checks import CheckError, read_layout, report
from larvix.layout.pcells import LAYERS

DEVICE_LAYERS = ("Activ", "GatPoly")
OFF_GRID = 0.10  # fraction of the pitch
NEIGHBOURS = tuple((dr, dc) for dr in (-1, 0, 1) for dc in (-1, 0, 1) if dr or dc)
SIDES = ("bottom edge", "top edge", "left edge", "right edge", "bottom-left corner",
         "bottom-right corner", "top-left corner", "top-right corner", "inside")

Placement = namedtuple("Placement", "kind cell x y")


def cells_named(ly, name):
    """Indices of the cell name and of its variants name$1, name$2, ..."""
    # klayout suffixes a repeated cell name with $N, so a second dummy cell keeps its base name.
    pattern = re.compile(re.escape(name) + r"(\$\d+)?")
    return {cell.cell_index() for cell in ly.each_cell() if pattern.fullmatch(cell.name)}


def placements(ly, top, kinds):
    """Kind, cell and bounding-box centre (um) of every direct instance of the given cells."""
    found = []
    for inst in top.each_inst():
        kind = kinds.get(inst.cell_index)
        if kind is None:
            continue
        frame = inst.cell.bbox()
        if frame.empty():
            raise CheckError(f"cell {inst.cell.name} is empty")
        for trans in inst.cell_inst.each_cplx_trans():
            centre = frame.transformed(trans).center()
            found.append(Placement(kind, inst.cell_index, centre.x * ly.dbu, centre.y * ly.dbu))
    return found


def fit_axis(values, spread, axis):
    """Pitch and offset of one grid axis from the instance centres along it."""
    values = np.sort(np.asarray(values, dtype=float))
    gaps = np.diff(values)
    steps = gaps[gaps > spread]
    if steps.size == 0:
        raise CheckError(f"cannot infer the {axis} pitch: every instance sits on one {axis} line")
    rough = np.median(steps)
    index = np.round((values - values[0]) / rough)
    pitch, offset = np.polyfit(index, values, 1)
    return pitch, offset


def grid(ly, found):
    """Grid place (row, column) of every placement, the lowest active row and column being 0."""
    sizes = [ly.cell(p.cell).bbox() for p in found]
    width = np.median([b.width() for b in sizes]) * ly.dbu
    height = np.median([b.height() for b in sizes]) * ly.dbu
    pitch_x, offset_x = fit_axis([p.x for p in found], width / 2, "x")
    pitch_y, offset_y = fit_axis([p.y for p in found], height / 2, "y")

    raw = []
    for p in found:
        column, row = (p.x - offset_x) / pitch_x, (p.y - offset_y) / pitch_y
        off = max(abs(column - round(column)), abs(row - round(row)))
        if off > OFF_GRID:
            raise CheckError(f"instance of {ly.cell(p.cell).name} at ({p.x:.3f}, {p.y:.3f}) um is "
                             f"off the grid by {off:.0%} of the pitch")
        raw.append((round(row), round(column)))
    row0 = min(r for (r, _), p in zip(raw, found) if p.kind == "active")
    column0 = min(c for (_, c), p in zip(raw, found) if p.kind == "active")

    places = {}
    for (r, c), p in zip(raw, found):
        place = (r - row0, c - column0)
        if place in places:
            other = places[place]
            raise CheckError(f"two instances on grid place {place}: {ly.cell(other.cell).name} at "
                             f"({other.x:.3f}, {other.y:.3f}) um and {ly.cell(p.cell).name} at "
                             f"({p.x:.3f}, {p.y:.3f}) um")
        places[place] = p
    return places, (pitch_x, pitch_y)


def device_geometry(ly, cell_index):
    cell = ly.cell(cell_index)
    geometry = {}
    for name in DEVICE_LAYERS:
        index = ly.find_layer(*LAYERS[name])
        geometry[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return geometry


def side(place, rows, columns):
    r, c = place
    vertical = "bottom" if r < rows[0] else "top" if r > rows[1] else ""
    horizontal = "left" if c < columns[0] else "right" if c > columns[1] else ""
    if vertical and horizontal:
        return f"{vertical}-{horizontal} corner"
    if vertical or horizontal:
        return f"{vertical or horizontal} edge"
    return "inside"


def check(path, top_name="ampdac_array", active_name="ampdac_unit", dummy_name="ampdac_dummy"):
    """Report lines and whether the ring is complete; CheckError when the check cannot run."""
    ly = read_layout(path)
    top = ly.cell(top_name)
    if top is None:
        raise CheckError(f"no top cell {top_name} in {path}")
    kinds = {index: "active" for index in cells_named(ly, active_name)}
    kinds.update({index: "dummy" for index in cells_named(ly, dummy_name)})
    found = placements(ly, top, kinds)
    if not any(p.kind == "active" for p in found):
        raise CheckError(f"{top_name} has no instance of {active_name}")
    places, (pitch_x, pitch_y) = grid(ly, found)

    geometry = {index: device_geometry(ly, index) for index in {p.cell for p in found}}
    for index, kind in kinds.items():
        if kind == "active" and index in geometry:
            for name, region in geometry[index].items():
                if region.is_empty():
                    raise CheckError(f"active cell {ly.cell(index).name} has no {name} shapes")

    # unguarded edge cells
    active = {place for place, p in places.items() if p.kind == "active"}
    rows = (min(r for r, _ in active), max(r for r, _ in active))
    columns = (min(c for _, c in active), max(c for _, c in active))
    edge = set()
    problems = {}
    for place in sorted(active):
        unit = places[place]
        for dr, dc in NEIGHBOURS:
            beside = (place[0] + dr, place[1] + dc)
            if beside in active:
                continue
            edge.add(place)
            neighbour = places.get(beside)
            if neighbour is None:
                kind, detail = "missing", ""
            else:
                differ = [name for name in DEVICE_LAYERS
                          if not (geometry[unit.cell][name] ^ geometry[neighbour.cell][name]).is_empty()]
                if not differ:
                    continue
                kind, detail = "other", "/".join(differ)
            entry = problems.setdefault((side(beside, rows, columns), kind), {"cells": [], "layers": set()})
            if place not in entry["cells"]:
                entry["cells"].append(place)
            if detail:
                entry["layers"].add(detail)

    dummies = sum(p.kind == "dummy" for p in places.values())
    # Only a failure names the dummy ring: the faults check looks for those words.
    lines = [f"dummies: pitch {pitch_x:.3f} x {pitch_y:.3f} um, places are (row, column) "
             f"from the lower-left active cell"]
    for where in SIDES:
        for kind in ("missing", "other"):
            entry = problems.get((where, kind))
            if not entry:
                continue
            cells = entry["cells"]
            many = len(cells) > 1
            place = "inside the matrix" if where == "inside" else \
                f"{'at' if 'corner' in where else 'on'} the {where}"
            what = "no dummy" if kind == "missing" else \
                f"a dummy of other device geometry ({', '.join(sorted(entry['layers']))})"
            lines.append(f"dummy ring: FAIL: {len(cells)} active cell{'s' if many else ''} {place} "
                         f"{'have' if many else 'has'} {what} beside {'them' if many else 'it'}, "
                         f"first at grid {cells[0]}")
    if problems:
        return lines, False
    lines.append(f"dummies: pass: {len(active)} active cells, {dummies} dummies, "
                 f"all {len(edge)} edge cells guarded")
    return lines, True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every edge unit of the DAC matrix "
                                                 "has a dummy of its own device geometry beside it")
    parser.add_argument("gds")
    parser.add_argument("--top", default="ampdac_array")
    parser.add_argument("--active", default="ampdac_unit")
    parser.add_argument("--dummy", default="ampdac_dummy")
    args = parser.parse_args(argv)
    return report("dummy ring", check, args.gds, args.top, args.active, args.dummy)


if __name__ == "__main__":
    sys.exit(main())
