"""Decoder lines of ampdac to the unit cells of both matrices, against the matrix map."""
import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from larvix.checks import CheckError, report
from larvix.parasitics import logical_lines
from larvix.placement import N, build_map

TOP = "ampdac"
LOGIC = "ampdac_logic"
UNIT = "ampdac_unit"
KIT_PREFIX = "sg13g2_"
MATRICES = {"A": ("xcore", "xa"), "B": ("xcore", "xb")}
LINES = {f"{bank}_{kind}[{i}]": (bank, f"{kind}{i}")
         for bank in MATRICES for kind, span in (("B", range(4)), ("T", range(1, 16))) for i in span}
GROUND = "VSS"
UNIT_NAME = re.compile(r"x(\d+)_(\d+)", re.IGNORECASE)
SHOWN = 3


@dataclass
class Instance:
    name: str
    nets: list
    cell: str
    line: int


@dataclass
class Subckt:
    name: str
    ports: list
    line: int
    instances: list = field(default_factory=list)
    others: list = field(default_factory=list)  # (line, first word) of elements not read


def parse(text):
    """Subckts by lower-case name, and the global net names."""
    subckts, globals_ = {}, set()
    current = None
    try:
        statements = list(logical_lines(text))
    except ValueError as error:
        raise CheckError(str(error)) from None
    for number, words in statements:
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise CheckError(f"line {number}: .subckt inside .subckt {current.name} "
                                 f"(line {current.line})")
            names = [w for w in words[1:] if "=" not in w]
            if not names:
                raise CheckError(f"line {number}: .subckt without a name")
            current = Subckt(names[0], names[1:], number)
            lowered = [p.lower() for p in current.ports]
            if len(set(lowered)) != len(lowered):
                raise CheckError(f"line {number}: .subckt {current.name} repeats a port")
            if current.name.lower() in subckts:
                raise CheckError(f"line {number}: second .subckt {current.name}")
        elif keyword == ".ends":
            if current is None:
                raise CheckError(f"line {number}: .ends outside a .subckt")
            if len(words) > 1 and words[1].lower() != current.name.lower():
                raise CheckError(f"line {number}: .ends {words[1]} closes .subckt {current.name}")
            subckts[current.name.lower()] = current
            current = None
        elif keyword == ".global":
            globals_.update(w.lower() for w in words[1:])
        elif keyword.startswith(".") or current is None:
            continue
        elif keyword.startswith("x"):
            names = [w for w in words if "=" not in w]
            if len(names) < 2:
                raise CheckError(f"line {number}: instance {words[0]} names no subckt")
            instance = Instance(names[0], names[1:-1], names[-1], number)
            if any(i.name.lower() == instance.name.lower() for i in current.instances):
                raise CheckError(f"line {number}: second instance {instance.name} in {current.name}")
            current.instances.append(instance)
        else:
            current.others.append((number, words[0]))
    if current is not None:
        raise CheckError(f".subckt {current.name} (line {current.line}) has no .ends")
    return subckts, globals_


@dataclass
class Flat:
    units: list      # (parent path, instance name, SW net)
    logic: list      # {port: net} of each logic instance
    display: dict    # net -> name with its path


def flatten(subckts, globals_):
    """Every unit's SW net and every logic instance's port nets, as nets of the top cell."""
    if TOP not in subckts:
        raise CheckError(f"no .subckt {TOP}")
    if UNIT not in subckts:
        raise CheckError(f"no .subckt {UNIT}")
    unit_ports = [p.lower() for p in subckts[UNIT].ports]
    if "sw" not in unit_ports:
        raise CheckError(f".subckt {UNIT} has no port SW")
    flat = Flat([], [], {})

    def net_of(local, path, binding):
        key = local.lower()
        if key in binding:
            return binding[key]
        if key in globals_:
            flat.display.setdefault(key, local)
            return key
        full = "/".join(path + (key,))
        flat.display.setdefault(full, "/".join(path + (local,)))
        return full

    def expand(subckt, path, binding, stack):
        if subckt.others:
            number, word = subckt.others[0]
            raise CheckError(f"line {number}: element {word} in {subckt.name} is not a subckt "
                             f"instance, so its connections cannot be followed")
        for instance in subckt.instances:
            nets = [net_of(n, path, binding) for n in instance.nets]
            cell = instance.cell.lower()
            where = f"line {instance.line}: {instance.name} of {instance.cell} in {subckt.name}"
            child = subckts.get(cell)
            if child is None:
                if not cell.startswith(KIT_PREFIX):
                    raise CheckError(f"{where}: no such subckt and not a kit cell")
                if not nets:
                    raise CheckError(f"{where}: no nets")
                continue
            if len(nets) != len(child.ports):
                raise CheckError(f"{where}: {len(nets)} nets for {len(child.ports)} ports")
            ports = [p.lower() for p in child.ports]
            inner = path + (instance.name.lower(),)
            if cell == UNIT:
                flat.units.append((path, instance.name, nets[ports.index("sw")]))
                continue
            if cell == LOGIC:
                flat.logic.append(dict(zip(ports, nets)))
            if cell in stack:
                raise CheckError(f"{where}: {instance.cell} contains itself")
            expand(child, inner, dict(zip(ports, nets)), stack | {cell})

    top = subckts[TOP]
    binding = {}
    for port in top.ports:
        binding[port.lower()] = port.lower()
        flat.display[port.lower()] = port
    expand(top, (), binding, {TOP})
    return flat


def cell_of(name):
    """Map cell (r, c) of a unit instance x{r+1}_{c+1}."""
    match = UNIT_NAME.fullmatch(name)
    if not match:
        raise CheckError(f"unit instance {name} is not named x<row+1>_<column+1>")
    r, c = int(match.group(1)) - 1, int(match.group(2)) - 1
    if not (-1 <= r <= N and -1 <= c <= N):
        raise CheckError(f"unit instance {name} is cell ({r}, {c}), off the map's "
                         f"rows and columns -1..{N}")
    return r, c


def owner_phrase(owner, count, total, cells):
    if owner == "dummy":
        return f"{count} dummy cell{'s' if count > 1 else ''}"
    if owner == "spare":
        return "the spare cell"
    if count == total:
        return f"the cell{'s' if total > 1 else ''} of {owner}"
    where = ", ".join(str(cell) for cell in cells[:SHOWN]) + (", ..." if len(cells) > SHOWN else "")
    return f"{count} of the {total} cells of {owner} (at {where})"


def describe(found, owner, counts):
    """The found cells, grouped by matrix and by what the map puts there."""
    if not found:
        return "no cell"
    groups = defaultdict(list)
    for matrix, r, c in sorted(found):
        groups[matrix, owner[r, c]].append((r, c))
    phrases = []
    for matrix in MATRICES:
        parts = [owner_phrase(who, len(cells), counts[who], cells)
                 for (m, who), cells in sorted(groups.items(), key=lambda g: order_key(g[0][1]))
                 if m == matrix]
        if parts:
            phrases.append(f"{' and '.join(parts)} in matrix {matrix}")
    return ", and ".join(phrases)


def order_key(owner):
    kind = {"B": 0, "T": 1}.get(owner[0], 2)
    return (kind, int(owner[1:]) if kind < 2 else 0, owner)


def check(path):
    """Report lines and whether every line drives the cells the map gives it."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no netlist {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    subckts, globals_ = parse(text)
    if LOGIC not in subckts:
        raise CheckError(f"no .subckt {LOGIC}")
    flat = flatten(subckts, globals_)
    if len(flat.logic) != 1:
        raise CheckError(f"{TOP} holds {len(flat.logic)} instances of {LOGIC}, not one")
    ground = GROUND.lower()
    if ground not in [p.lower() for p in subckts[TOP].ports]:
        raise CheckError(f".subckt {TOP} has no port {GROUND}")
    logic_nets = flat.logic[0]
    for line in LINES:
        if line.lower() not in logic_nets:
            raise CheckError(f".subckt {LOGIC} has no port {line}")

    # units of each matrix
    owner = build_map().owner
    counts = defaultdict(int)
    for who in owner.values():
        counts[who] += 1
    paths = {path: matrix for matrix, path in MATRICES.items()}
    sw = {}
    problems = []
    for parent, name, net in flat.units:
        matrix = paths.get(parent)
        if matrix is None:
            problems.append(f"connectivity: unit {'/'.join(parent + (name,))} is in neither "
                            f"matrix ({', '.join('/'.join(p) for p in MATRICES.values())})")
            continue
        r, c = cell_of(name)
        if (matrix, r, c) in sw:
            raise CheckError(f"two units of matrix {matrix} at cell ({r}, {c})")
        sw[matrix, r, c] = net
    for matrix in MATRICES:
        missing = sorted(cell for cell in owner if (matrix, *cell) not in sw)
        if missing:
            problems.append(f"connectivity: matrix {matrix} has no unit at {len(missing)} of its "
                            f"{len(owner)} map cells, first {missing[0]}")

    # cells on each line's net
    expected = {}
    for line, (matrix, segment) in LINES.items():
        expected[line] = {(matrix, r, c) for (r, c), who in owner.items() if who == segment}
    expected[GROUND] = {(matrix, r, c) for matrix in MATRICES
                        for (r, c), who in owner.items() if who in ("dummy", "spare")}
    nets = {line: logic_nets[line.lower()] for line in LINES}
    nets[GROUND] = ground
    on_net = defaultdict(set)
    for cell, net in sw.items():
        on_net[net].add(cell)

    sharing = defaultdict(list)
    for line, net in nets.items():
        sharing[net].append(line)
    for net, lines in sharing.items():
        if len(lines) > 1:
            problems.append(f"connectivity: {' and '.join(lines)} are one net ({flat.display[net]})")

    wrong = 0
    for line, net in nets.items():
        found, wanted = on_net[net], expected[line]
        if found == wanted:
            continue
        wrong += 1
        matrix, segment = LINES.get(line, (None, None))
        if line == GROUND:
            target = f"the {len(wanted)} dummy and spare cells of matrices A and B"
        else:
            target = (f"the {len(wanted)} cell{'s' if len(wanted) > 1 else ''} of {segment} "
                      f"in matrix {matrix}")
        verb = "holds the SW of" if line == GROUND else "drives"
        hedge = "not only" if wanted < found else "not"
        problems.append(f"connectivity: {line} {verb} {describe(found, owner, counts)}, "
                        f"{hedge} {target}")

    # cells on no line
    stray = {net: cells for net, cells in on_net.items() if net not in sharing}
    for net, cells in sorted(stray.items(), key=lambda item: sorted(item[1])[0]):
        problems.append(f"connectivity: net {flat.display[net]}, which no control line drives, "
                        f"holds the SW of {describe(cells, owner, counts)}")

    if problems:
        header = (f"connectivity: FAIL: {wrong} of {len(nets)} nets reach other cells than the "
                  f"map gives them, {len(stray)} other nets hold a unit's SW")
        return [header] + problems, False
    driven = sum(counts[segment] for _, segment in LINES.values()) // len(MATRICES)
    return [f"connectivity: pass: {len(LINES)} lines, {len(MATRICES)} x {driven} cells as the map "
            f"puts them, {len(MATRICES)} x {counts['dummy'] + counts['spare']} dummy and spare "
            f"cells on {GROUND}"], True


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every decoder line of ampdac drives "
                                                 "exactly the unit cells the matrix map gives it")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    # A netlist that cannot be read fails like a wrong one.
    return 1 if report("connectivity", check, args.netlist) else 0


if __name__ == "__main__":
    sys.exit(main())
