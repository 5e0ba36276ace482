"""Magic extraction with resistance on VSS and OUT, for signoff as a cell's own netlist (extracted)."""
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
    lines[-1:-1] = floating_ties(lines, found)
    return "\n".join(lines) + "\n"


def floating_ties(lines, ports):
    """1e15 ohm to ground from each net that only capacitors touch, as signoff ties them in its
    own netlist: a loose piece of metal otherwise leaves the matrix singular."""
    tied, loose = set(ports) | {"0"}, {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xXrR":
            tied.update(words[1:5] if words[0][0] in "xX" else words[1:3])
        elif words and words[0][0] in "cC":
            loose.update(dict.fromkeys(words[1:3]))
    return [f"Rfloat{index} {net} 0 1e15" for index, net in enumerate(n for n in loose if n not in tied)]


def devices(text):
    """Each device line's terminals and the rest of its words, in the netlist's order."""
    found = []
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            rest = [w for w in words[5:] if not w.startswith("pre_layout=")]
            found.append((words[1:5], rest))
    return found


def rename(text, named):
    """Our netlist with the net names of another extraction of the same layout (signoff's,
    which names the schematic's nets). Both list the same devices in the same order, so each
    device's terminals pair the names; pieces of the resistive nets keep their own names.
    Fails on another device count, model or size, and on a net that would take two names."""
    ours, theirs = devices(text), devices(named)
    if len(ours) != len(theirs):
        raise ExtractionError(f"{len(ours)} devices here against {len(theirs)} in the named netlist")
    names, taken = {}, {}
    for index, ((nets, rest), (other_nets, other_rest)) in enumerate(zip(ours, theirs)):
        if rest != other_rest:
            raise ExtractionError(f"device {index}: {' '.join(rest)[:60]} against {' '.join(other_rest)[:60]}")
        for net, other in zip(nets, other_nets):
            base = net.split("__")[0]
            if base in R_NETS or other in R_NETS:
                if other != base:
                    raise ExtractionError(f"device {index}: {net} here is {other} in the named netlist")
                continue
            if names.setdefault(net, other) != other:
                raise ExtractionError(f"device {index}: net {net} would be named both {names[net]} and {other}")
            if taken.setdefault(other, net) != net:
                raise ExtractionError(f"device {index}: nets {taken[other]} and {net} would both be named {other}")
    lines, kept = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xXrRcC":
            count = 4 if words[0][0] in "xX" else 2
            kept.update(w for w in words[1:1 + count] if w not in names)
            words[1:1 + count] = [names.get(w, w) for w in words[1:1 + count]]
            line = " ".join(words)
        lines.append(line)
    clash = sorted(kept & set(taken))
    if clash:
        raise ExtractionError(f"net {clash[0]}, which touches no device, is another net's name in the named netlist")
    return "\n".join(lines) + "\n"


def extract(gds, cell, schematic, folder, out, named=None):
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
    title = f"* {cell}: Magic RC extraction, resistance of {' and '.join(R_NETS)} (larvix.layout.pex)"
    text = rewrite(raw, cell, schematic_ports(schematic, cell), title)
    if named is not None:
        text = rename(text, Path(named).read_text())
    Path(out).write_text(text)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Magic RC extraction of a cell for its static bench")
    ap.add_argument("gds")
    ap.add_argument("--cell", default="ampdac_core")
    ap.add_argument("--schematic", required=True, help="the cell's schematic netlist, for the port order")
    ap.add_argument("--names", help="another extraction of the cell whose net names this one takes")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        extract(Path(args.gds), args.cell, args.schematic, out.parent / f"{args.cell}.magic", out, args.names)
    except (ExtractionError, OSError) as err:
        print(f"pex: {err}")
        return 1
    print(f"{args.cell}: extracted to {out}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
