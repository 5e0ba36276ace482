"""Pins of the block's hand-over views: symbol, schematic, netlist and layout."""
import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from larvix.layout.pcells import LayoutError, read_cell

ROOT = Path(__file__).resolve().parents[1]
SYMBOL = ROOT / "designs/ampdac/xschem/ampdac.sym"
SCHEMATIC = ROOT / "designs/ampdac/xschem/ampdac.sch"
NETLIST = ROOT / "designs/ampdac/netlist/ampdac.spice"
GDS = ROOT / "build/gds/ampdac.gds"

PIN_KINDS = {"ipin": "in", "opin": "out", "iopin": "inout"}
DIRECTIONS = {"in", "out", "inout"}
NUMBER = r"(-?\d+(?:\.\d*)?(?:e[-+]?\d+)?)"
SPOKEN = {"in": "an input", "out": "an output", "inout": "bidirectional"}


class ViewError(Exception):
    """A view is missing or cannot be read."""


class Pin(NamedTuple):
    name: str
    direction: str
    x: float
    y: float


def expand(name):
    """Bit names of a pin, most significant first for D[7:0] and ascending for D[0:7]."""
    bus = re.fullmatch(r"([^\[\]:\s]+)\[(\d+):(\d+)\]", name)
    if bus:
        base, first, last = bus[1], int(bus[2]), int(bus[3])
        step = 1 if last >= first else -1
        return [f"{base}[{k}]" for k in range(first, last + step, step)]
    if re.fullmatch(r"[^\[\]:\s]+(\[\d+\])?", name):
        return [name]
    raise ViewError(f"garbled pin name {name!r}")


def read(path):
    try:
        return Path(path).read_text()
    except OSError as err:
        raise ViewError(f"missing {path}: {err.strerror}") from err


def attributes(text):
    return dict(re.findall(r'(\w+)=("[^"]*"|[^\s}]+)', text))


def symbol_pins(path):
    """[Pin] of an xschem symbol in file order, at the centre of each pin box."""
    pins = []
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.startswith("B 5 "):
            continue
        box = re.fullmatch(rf"B 5 {NUMBER} {NUMBER} {NUMBER} {NUMBER} \{{(.*)\}}", line)
        if not box:
            raise ViewError(f"{path}:{number}: garbled pin line {line!r}")
        x1, y1, x2, y2 = (float(box[k]) for k in range(1, 5))
        found = attributes(box[5])
        if "name" not in found or found.get("dir") not in DIRECTIONS:
            raise ViewError(f"{path}:{number}: pin without a name or direction: {line!r}")
        expand(found["name"])
        pins.append(Pin(found["name"], found["dir"], (x1 + x2) / 2, (y1 + y2) / 2))
    unique(path, [pin.name for pin in pins])
    return pins


def schematic_pins(path):
    """{name: direction} of the ipin, opin and iopin instances of an xschem schematic."""
    pins = []
    for number, line in enumerate(read(path).splitlines(), 1):
        instance = re.match(r"C \{(?:\S*/)?(\w+)\.sym\}(.*)", line)
        if not instance or instance[1] not in PIN_KINDS:
            continue
        found = attributes(instance[2])
        if "lab" not in found:
            raise ViewError(f"{path}:{number}: pin without a label: {line!r}")
        pins.append((found["lab"], PIN_KINDS[instance[1]]))
    unique(path, [name for name, _ in pins])
    return dict(pins)


def unique(path, names):
    if not names:
        raise ViewError(f"{path} has no pins")
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ViewError(f"{path} has more than one pin named {', '.join(twice)}")


def netlist_ports(path, cell):
    """Port order of a subcircuit of a SPICE netlist."""
    text = re.sub(r"\n\+", " ", read(path))
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    raise ViewError(f"{path} has no subcircuit {cell}")


def layout_pins(gds, cell):
    """Sorted names of the labels drawn in a cell itself, not in its children."""
    try:
        ly, top = read_cell(gds, cell)
    except LayoutError as err:
        raise ViewError(str(err)) from None
    return sorted({shape.text.string for layer in ly.layer_indexes()
                   for shape in top.shapes(layer).each(db.Shapes.STexts)})


def compare(symbol, schematic, ports, layout):
    """One sentence for every way the views differ from the symbol; none when they agree."""
    problems = []
    drawn = {pin.name: pin.direction for pin in symbol}
    for name, direction in drawn.items():
        if name not in schematic:
            problems.append(f"{name} is in the symbol but not in the schematic")
        elif schematic[name] != direction:
            problems.append(f"{name} is {SPOKEN[direction]} in the symbol but "
                            f"{SPOKEN[schematic[name]]} in the schematic")
    problems += [f"{name} is in the schematic but not in the symbol" for name in schematic if name not in drawn]

    # bits, in the symbol's order
    bits = [bit for pin in symbol for bit in expand(pin.name)]
    for view, names in (("netlist", ports), ("layout", layout)):
        problems += [f"{bit} is in the symbol but not in the {view}" for bit in bits if bit not in names]
        problems += [f"{name} is in the {view} but not in the symbol" for name in names if name not in bits]
    if set(ports) == set(bits) and ports != bits:
        problems.append(f"the netlist's ports {' '.join(ports)} are not in the symbol's order {' '.join(bits)}")
    return problems


def main(argv=None):
    ap = argparse.ArgumentParser(description="Checks that the block's views agree on its pins")
    ap.add_argument("--symbol", default=SYMBOL)
    ap.add_argument("--schematic", default=SCHEMATIC)
    ap.add_argument("--netlist", default=NETLIST)
    ap.add_argument("--gds", default=GDS)
    ap.add_argument("--cell", default="ampdac")
    args = ap.parse_args(argv)
    try:
        symbol = symbol_pins(args.symbol)
        problems = compare(symbol, schematic_pins(args.schematic), netlist_ports(args.netlist, args.cell),
                           layout_pins(args.gds, args.cell))
    except ViewError as err:
        print(f"handover: {err}", file=sys.stderr)
        return 1
    for problem in problems:
        print(problem)
    if problems:
        return 1
    bits = sum(len(expand(pin.name)) for pin in symbol)
    print(f"views: {bits} pins agree in symbol, schematic, netlist and layout")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
