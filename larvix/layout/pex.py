"""Magic RC extraction of ampdac_core for its static bench, as signoff's own netlist (extracted)."""
import argparse
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db

SCRIPT = Path(__file__).with_name("static_rc.tcl")
# Only these nets carry the static current; gates and controls carry none, so their
# resistance cannot move a .dc result and is left out to keep the sweep affordable.
R_NETS = ("VSS", "OUT")
PIN_PURPOSE = 2


class ExtractionError(Exception):
    pass


def flatten(gds, cell, out):
    """The cell flattened, with the labels of the top cell only (the subcells' pin labels
    would name nets that the top cell does not) and no pin shapes."""
    ly = db.Layout()
    ly.read(str(gds))
    if not ly.has_cell(cell):
        raise ExtractionError(f"{gds} has no cell {cell}")
    top = ly.cell(cell)
    # Pin shapes go, as in signoff's own flat view: with them, Magic's VSS network of the
    # core gave 12.6 mOhm of shared resistance against 11.2 mOhm without.
    for layer in ly.layer_indexes():
        if ly.get_info(layer).datatype == PIN_PURPOSE:
            ly.clear_layer(layer)
    for index in top.called_cells():
        child = ly.cell(index)
        for layer in ly.layer_indexes():
            shapes = child.shapes(layer)
            for shape in [s for s in shapes.each() if s.is_text()]:
                shapes.erase(shape)
    top.flatten(-1, True)
    ly.write(str(out))


def schematic_ports(netlist, cell):
    """Port order of the cell's .subckt in the schematic netlist."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise ExtractionError(f"{netlist} has no .subckt {cell}")
    return found.group(1).split()


def node(name):
    """Magic's piece names (VSS.t12) in signoff's form (VSS__t12), which larvix.parasitics
    reads; the '#' of Magic's unnamed nodes is dropped."""
    return name.replace(".", "__").replace("#", "")


def rewrite(raw, cell, ports, title):
    """Magic's netlist with the schematic's port order, its pieces renamed and its
    '**FLOATING' remarks dropped. Fails on anything that is not a device, R or C."""
    text = re.sub(r"\n\+", " ", Path(raw).read_text())
    lines, found, resistors = [title], None, 0
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            found = words[2:]
            if sorted(found) != sorted(ports) or words[1] != cell:
                raise ExtractionError(f"Magic's ports {' '.join(found)} are not the schematic's {' '.join(ports)}")
            lines.append(f".subckt {cell} {' '.join(ports)}")
        elif head == ".ends":
            lines.append(".ends")
        elif head[0] in "xrc":
            words = [w for w in words if w != "**FLOATING"]
            count = {"x": 4, "r": 2, "c": 2}[head[0]]
            words[1:1 + count] = [node(w) for w in words[1:1 + count]]
            resistors += head[0] == "r"
            lines.append(" ".join(words))
        else:
            raise ExtractionError(f"unexpected line in Magic's netlist: {line[:80]}")
    if found is None or resistors == 0:
        raise ExtractionError("Magic's netlist has no subcircuit or no resistor")
    return "\n".join(lines) + "\n"


def extract(gds, cell, schematic, folder, out):
    folder.mkdir(parents=True, exist_ok=True)
    flatten(gds, cell, folder / "flat.gds")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rc.is_file() or not shutil.which("magic"):
        raise ExtractionError(f"needs magic and {rc}")
    env = os.environ | {"CELL": cell, "R_NETS": " ".join(R_NETS)}
    with open(folder / "magic.log", "w") as log:
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)],
                              cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    raw = folder / f"{cell}.rc.spice"
    if done.returncode or "STATIC_RC DONE" not in (folder / "magic.log").read_text() or not raw.is_file():
        raise ExtractionError(f"Magic's extraction failed; see {folder}/magic.log")
    title = f"* {cell}: Magic RC extraction, resistance of {' and '.join(R_NETS)} (larvix.layout.pex, make layout)"
    Path(out).write_text(rewrite(raw, cell, schematic_ports(schematic, cell), title))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Magic RC extraction of a cell for its static bench")
    ap.add_argument("gds")
    ap.add_argument("--cell", default="ampdac_core")
    ap.add_argument("--schematic", required=True, help="the cell's schematic netlist, for the port order")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        extract(Path(args.gds), args.cell, args.schematic, out.parent / f"{args.cell}.magic", out)
    except (ExtractionError, OSError) as err:
        print(f"pex: {err}")
        return 1
    print(f"{args.cell}: extracted to {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
