"""Figures of a Magic RC-extracted netlist: net resistance and coupling capacitance."""
import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from fnmatch import fnmatchcase
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.sparse import coo_matrix
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# "m" is milli and "meg" is mega, so "meg" comes first in the pattern
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class Device(NamedTuple):
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict
    length: float | None
    line: int


class Passive(NamedTuple):
    name: str
    a: str
    b: str
    value: float
    line: int


class Resistance(NamedTuple):
    shared: float
    worst_shared: float
    own_path: float
    all_on: float
    terminals: int


@dataclass
class Netlist:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)

    def nodes(self):
        found = set(self.ports)
        for d in self.devices:
            found.update((d.drain, d.gate, d.source, d.bulk))
        for p in self.resistors + self.capacitors:
            found.update((p.a, p.b))
        return found

    def nets(self):
        return {net_of(node) for node in self.nodes()}


def net_of(node):
    return node.split("__", 1)[0]


def parse_value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"bad number {text!r}")
    suffix = match.group(2)
    value = float(match.group(1)) * (SUFFIXES[suffix.lower()] if suffix else 1.0)
    if not math.isfinite(value):
        raise ValueError(f"bad number {text!r}")
    return value


def logical_lines(text):
    """Yield (line number, fields) with continuations joined and comments dropped."""
    current, start = None, 0
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if current is None:
                raise ValueError(f"line {number}: continuation with no line before it")
            current += " " + stripped[1:]
            continue
        if current is not None:
            yield start, current.split()
        current, start = stripped, number
    if current is not None:
        yield start, current.split()


def _device(number, fields):
    if len(fields) < 6:
        raise ValueError(f"line {number}: a device needs four nodes and a model, got {' '.join(fields)!r}")
    name, drain, gate, source, bulk, model, *rest = fields
    if "=" in model:
        raise ValueError(f"line {number}: a device needs four nodes and a model, got {' '.join(fields)!r}")
    params = {}
    for item in rest:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise ValueError(f"line {number}: bad device parameter {item!r}")
        params[key.lower()] = value
    try:
        length = parse_value(params["l"]) if "l" in params else None
    except ValueError as error:
        raise ValueError(f"line {number}: {error}") from None
    return Device(name, drain, gate, source, bulk, model, params, length, number)


def _passive(number, fields):
    if len(fields) != 4:
        raise ValueError(f"line {number}: expected NAME NODE NODE VALUE, got {' '.join(fields)!r}")
    try:
        value = parse_value(fields[3])
    except ValueError as error:
        raise ValueError(f"line {number}: {error}") from None
    return Passive(fields[0], fields[1], fields[2], value, number)


def read_netlist(source):
    """Read a flat netlist from a path or from text holding at least one newline."""
    if isinstance(source, Path) or (isinstance(source, str) and "\n" not in source):
        text = Path(source).read_text()
    else:
        text = source
    netlist, closed, names = None, False, set()

    for number, fields in logical_lines(text):
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if netlist is not None:
                raise ValueError(f"line {number}: a second .subckt (only flat netlists are read)")
            if len(fields) < 2:
                raise ValueError(f"line {number}: .subckt without a name")
            netlist = Netlist(fields[1], fields[2:])
            continue
        if keyword == ".ends":
            if netlist is None or closed:
                raise ValueError(f"line {number}: .ends without an open .subckt")
            closed = True
            continue
        if keyword == ".end":
            continue
        if keyword.startswith("."):
            raise ValueError(f"line {number}: unsupported control line {fields[0]!r}")
        if netlist is None or closed:
            raise ValueError(f"line {number}: {fields[0]!r} outside the .subckt")
        if fields[0] in names:
            raise ValueError(f"line {number}: element {fields[0]} given twice")
        names.add(fields[0])

        letter = keyword[0]
        if letter in "xm":
            netlist.devices.append(_device(number, fields))
        elif letter == "r":
            netlist.resistors.append(_passive(number, fields))
        elif letter == "c":
            netlist.capacitors.append(_passive(number, fields))
        else:
            raise ValueError(f"line {number}: unknown element {fields[0]!r}")

    if netlist is None:
        raise ValueError("no .subckt in the netlist (empty or not a netlist)")
    if not closed:
        raise ValueError(f".subckt {netlist.name} has no .ends")
    return netlist


def _globs(group):
    return [g.strip() for g in group.split(",")] if isinstance(group, str) else list(group)


def _terminals(netlist, net, device_l, gate=None):
    length = parse_value(device_l)
    devices = [d for d in netlist.devices
               if d.length is not None and math.isclose(d.length, length, rel_tol=1e-9)]
    if gate is not None:
        globs = _globs(gate)
        gate_nets = {net_of(d.gate) for d in devices}
        for glob in globs:
            if not glob or not any(fnmatchcase(n, glob) for n in gate_nets):
                raise ValueError(f"no device with l={device_l} has its gate on a net matching {glob!r}")
        devices = [d for d in devices if any(fnmatchcase(net_of(d.gate), g) for g in globs)]

    terminals = []
    for d in devices:
        on_net = [node for node in (d.drain, d.source) if net_of(node) == net]
        if len(on_net) != 1:
            raise ValueError(f"device {d.name} (line {d.line}) has {len(on_net)} of drain and source"
                             f" on {net}, expected exactly one")
        terminals.append(on_net[0])
    if not terminals:
        raise ValueError(f"no device with l={device_l} has a terminal on {net}")
    return terminals


def transfer_resistance(netlist, net, device_l, gate=None):
    """Terminal nodes on net and the matrix of volts at terminal i per ampere into terminal k, port at 0 V."""
    terminals = _terminals(netlist, net, device_l, gate)

    # resistors of the net
    resistors = []
    for r in netlist.resistors:
        inside = (net_of(r.a) == net, net_of(r.b) == net)
        if not any(inside):
            continue
        if not all(inside):
            raise ValueError(f"resistor {r.name} (line {r.line}) joins {net} to another net")
        if not r.value > 0:
            raise ValueError(f"resistor {r.name} (line {r.line}) is not positive: {r.value:g}")
        resistors.append(r)

    nodes = sorted({n for r in resistors for n in (r.a, r.b)} | set(terminals))
    if net not in nodes:
        raise ValueError(f"port node {net} is absent from the resistors of the net")
    index = {n: i for i, n in enumerate(nodes)}
    port = index[net]

    # conductance matrix
    a = np.array([index[r.a] for r in resistors], dtype=int)
    b = np.array([index[r.b] for r in resistors], dtype=int)
    g = np.array([1.0 / r.value for r in resistors])
    rows = np.concatenate([a, b, a, b])
    cols = np.concatenate([a, b, b, a])
    values = np.concatenate([g, g, -g, -g])
    size = len(nodes)
    matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()

    # floating terminals
    _, label = connected_components(matrix, directed=False)
    floating = sorted({t for t in terminals if label[index[t]] != label[port]})
    if floating:
        raise ValueError(f"terminals not connected to {net} through resistors: {', '.join(floating[:5])}")

    # one column per distinct terminal node
    terminal_nodes = np.array([index[t] for t in terminals])
    injected = np.unique(terminal_nodes[terminal_nodes != port])
    block = np.zeros((injected.size + 1, injected.size + 1))
    if injected.size:
        keep = np.flatnonzero((label == label[port]) & (np.arange(size) != port))
        local = np.full(size, -1)
        local[keep] = np.arange(keep.size)
        current = np.zeros((keep.size, injected.size))
        current[local[injected], np.arange(injected.size)] = 1.0
        # The grounded conductance matrix is symmetric and diagonally dominant, so pivoting on the
        # diagonal is stable and keeps the symmetric ordering intact, which makes the solve fast.
        try:
            factors = splu(matrix[keep][:, keep].tocsc(), permc_spec="MMD_AT_PLUS_A",
                           diag_pivot_thresh=0.0, options={"SymmetricMode": True})
            voltage = factors.solve(current)
        except RuntimeError as error:
            raise ValueError(f"the resistor network of {net} could not be solved: {error}") from None
        block[:-1, :-1] = voltage[local[injected]]
    if not np.all(np.isfinite(block)):
        raise ValueError(f"the resistor network of {net} could not be solved")

    # terminals on the port node take the zero row and column
    column = np.searchsorted(injected, terminal_nodes)
    column[terminal_nodes == port] = injected.size
    return terminals, block[np.ix_(column, column)]


def effective_resistance(netlist, net, device_l, gate=None):
    """Shared, worst-cell shared, own-path and all-on resistance of net seen by its terminals."""
    terminals, transfer = transfer_resistance(netlist, net, device_l, gate)
    count = len(terminals)
    if count < 2:
        raise ValueError(f"{net} has one terminal ({terminals[0]}), so no pair shares a resistance")
    own = np.diag(transfer)
    others = transfer.sum(axis=1) - own
    return Resistance(float(others.sum() / (count * (count - 1))),
                      float(others.max() / (count - 1)),
                      float(own.mean()),
                      float(transfer.mean()),
                      count)


def coupling(netlist, group_a, group_b):
    """Total capacitance between the nets of two glob groups, and its split over net pairs."""
    globs_a, globs_b = _globs(group_a), _globs(group_b)
    nets = netlist.nets()
    for glob in globs_a + globs_b:
        if not glob or not any(fnmatchcase(n, glob) for n in nets):
            raise ValueError(f"no net of the netlist matches {glob!r}")
    side_a = {n for n in nets if any(fnmatchcase(n, g) for g in globs_a)}
    side_b = {n for n in nets if any(fnmatchcase(n, g) for g in globs_b)}
    if side_a & side_b:
        raise ValueError(f"nets in both groups: {', '.join(sorted(side_a & side_b))}")

    pairs = {}
    for c in netlist.capacitors:
        one, other = net_of(c.a), net_of(c.b)
        if one in side_b and other in side_a:
            one, other = other, one
        if one in side_a and other in side_b:
            if c.value < 0:
                raise ValueError(f"capacitor {c.name} (line {c.line}) is negative: {c.value:g}")
            pairs[one, other] = pairs.get((one, other), 0.0) + c.value
    return sum(pairs.values()), dict(sorted(pairs.items()))


def _figure_name(text):
    return re.sub(r"[^a-z0-9]+", "_", text.lower()).strip("_")


def _resistance_request(text):
    parts = text.split(":")
    if len(parts) not in (2, 3) or not all(parts):
        raise argparse.ArgumentTypeError(f"expected NET:L[:GATES], got {text!r}")
    net, length, *gate = parts
    return net, length, gate[0] if gate else None


def _coupling_request(text):
    name, equals, pair = text.partition("=")
    if not equals:
        name, pair = "", text
    group_a, colon, group_b = pair.partition(":")
    if not colon or not group_a or not group_b:
        raise argparse.ArgumentTypeError(f"expected [NAME=]GLOBS:GLOBS, got {text!r}")
    return name or _figure_name(pair), group_a, group_b


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.parasitics",
                                 description="Resistance and coupling figures of an extracted netlist")
    ap.add_argument("netlist")
    ap.add_argument("--resistance", type=_resistance_request, action="append", default=[],
                    metavar="NET:L[:GATES]",
                    help="resistance of NET seen by the devices of length L, optionally only those"
                         " whose gate net matches one of the comma-separated GATES globs")
    ap.add_argument("--coupling", type=_coupling_request, action="append", default=[],
                    metavar="[NAME=]GLOBS:GLOBS", help="capacitance between two comma-separated glob groups")
    args = ap.parse_args(argv)
    if not args.resistance and not args.coupling:
        ap.error("give at least one --resistance or --coupling")

    figures = {}

    def record(key, value):
        if key in figures:
            raise ValueError(f"figure {key} asked for twice")
        figures[key] = value

    try:
        netlist = read_netlist(Path(args.netlist))
        for net, length, gate in args.resistance:
            result = effective_resistance(netlist, net, length, gate)
            print(f"{net} resistance over {result.terminals} terminals:"
                  f" shared {result.shared * 1e3:.4g} mOhm (worst cell {result.worst_shared * 1e3:.4g} mOhm),"
                  f" own path {result.own_path:.4g} ohm, all-on mean {result.all_on * 1e3:.4g} mOhm")
            figure = _figure_name(net)
            record(f"r_shared_{figure}_mohm", result.shared * 1e3)
            record(f"r_shared_max_{figure}_mohm", result.worst_shared * 1e3)
            record(f"r_self_{figure}_ohm", result.own_path)
            record(f"r_eff_{figure}_mohm", result.all_on * 1e3)
        for name, group_a, group_b in args.coupling:
            total, pairs = coupling(netlist, group_a, group_b)
            print(f"coupling {group_a} to {group_b}: {total * 1e15:.4g} fF")
            for (one, other), value in pairs.items():
                print(f"  {one} to {other}: {value * 1e15:.4g} fF")
            record(f"c_{_figure_name(name)}_ff", total * 1e15)
    except (OSError, ValueError) as error:
        print(f"parasitics: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
