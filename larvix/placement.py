"""Matrix map of ampdac_array and its gradient INL."""
import argparse
import json
from dataclasses import dataclass
from functools import lru_cache
from itertools import combinations

import numpy as np

N = 16
CENTRE = (N - 1) / 2
ACTIVE = frozenset((r, c) for r in range(N) for c in range(N))
RING = frozenset((r, c) for r in range(-1, N + 1) for c in range(-1, N + 1)) - ACTIVE
COUNT = {"B0": 1, "B1": 2, "B2": 4, "B3": 8, "spare": 1, **{f"T{k}": 16 for k in range(1, 16)}}
PLAIN = tuple(range(1, 16))
ANGLES = np.radians(np.arange(0, 180, 15))
RADIAL = lambda x, y: x * x + y * y  # noqa: E731


def decoder_functions():
    """B-source function of each control net, from the code voltage: the binary bits, then
    the thermometer lines. floor() gets 0.01 of slack against rounding in the sweep."""
    funcs = {}
    for k in range(4):
        funcs[f"b{k}"] = (f"{{vdd}} * (floor(v(code) / {2 ** k} + 0.01) "
                          f"- 2 * floor(v(code) / {2 ** (k + 1)} + 0.01))")
    for seg in range(1, 16):
        funcs[f"t{seg}"] = f"{{vdd}} * u(v(code) - {16 * seg - 0.5})"
    return funcs


@dataclass
class Map:
    owner: dict          # (r, c) -> "B0".."B3", "spare", "T1".."T15" or "dummy"
    segment_order: list  # d of T1..T15

    def cells(self, name):
        return sorted(cell for cell, who in self.owner.items() if who == name)

    def centroid(self, name):
        cs = self.cells(name)
        return (sum(r for r, _ in cs) / len(cs), sum(c for _, c in cs) / len(cs))

    def to_json(self):
        rows = [[self.owner[r, c] for c in range(-1, N + 1)] for r in range(N, -2, -1)]
        return json.dumps({
            "what": "ampdac_array matrix map",
            "generator": "python -m larvix.placement",
            "rows_top_to_bottom": "first row r = 16, last r = -1; first column c = -1",
            "segment_order": self.segment_order, "rows": rows}, indent=1)


def _assemble(b1, b2, b3, order):
    own = {cell: "dummy" for cell in RING}
    for r, c in ACTIVE:
        d = (c - r) % N
        own[r, c] = f"T{order.index(d) + 1}" if d else None
    own[7, 7], own[8, 8] = "B0", "spare"
    for name, pairs in (("B1", b1), ("B2", b2), ("B3", b3)):
        for p in pairs:
            own[7 - p, 7 - p] = own[8 + p, 8 + p] = name
    return Map(own, list(order))


def _parts(m, f):
    """Sums of the field f(x, y) on T1..T15 and B0..B3, the endpoint slope and the span."""
    e = f(np.arange(N)[:, None] - CENTRE, np.arange(N)[None, :] - CENTRE)
    t = {}
    for (r, c), who in m.owner.items():
        if who != "dummy":
            t[who] = t.get(who, 0.0) + e[r, c]
    seg = [t[f"T{k}"] for k in range(1, 16)]
    bits = np.array([t[f"B{j}"] for j in range(4)])
    return seg, bits, (sum(seg) + bits.sum()) / 255, e.max() - e.min()


def _stage(run, k, bits, slope):
    """Largest |INL| (unit currents) over codes 16k..16k+15; run = sum of segments 1..k."""
    n = np.arange(16)
    return np.abs(run + ((n[:, None] >> np.arange(4)) & 1) @ bits - (16 * k + n) * slope).max()


def _inl(m, f):
    """Largest |endpoint INL| (LSB, first order) of one matrix under the field f(x, y)."""
    seg, bits, slope, span = _parts(m, f)
    runs = np.cumsum([0.0] + seg)
    return max(_stage(s, k, bits, slope) for k, s in enumerate(runs)) / span


def gradient_inl(m, kind):
    """Worst |INL| in LSB for a 1 LSB peak-to-peak 'linear' or 'quadratic' gradient."""
    if kind == "linear":
        fields = [lambda x, y, t=t: x * np.cos(t) + y * np.sin(t) for t in ANGLES]
    elif kind == "quadratic":
        fields = [lambda x, y, t=t: (x * np.cos(t) + y * np.sin(t)) ** 2 for t in ANGLES]
        fields.append(RADIAL)
    else:
        raise ValueError(f"gradient kind {kind!r} is not 'linear' or 'quadratic'")
    return max(_inl(m, f) for f in fields)


@lru_cache(maxsize=1)
def _binary_split():
    best = None
    for b1 in combinations(range(1, 8), 1):
        rest = [p for p in range(1, 8) if p not in b1]
        for b2 in combinations(rest, 2):
            b3 = tuple(p for p in rest if p not in b2)
            score = _inl(_assemble(b1, b2, b3, PLAIN), RADIAL)
            if best is None or score < best[0] - 1e-9:
                best = (score, b1, b2, b3)
    return best[1:]


def greedy_order():
    """Turn-on order of the segments (d for T1..T15) against the bowl (x + y)^2."""
    seg, bits, slope, _ = _parts(_assemble(*_binary_split(), PLAIN), lambda x, y: (x + y) ** 2)
    seg = dict(zip(PLAIN, seg))  # in the plain map, T_d sits on diagonal d
    side = lambda d: (d > 8) - (d < 8)  # noqa: E731
    order, run, last, left = [], 0.0, 1, set(PLAIN)
    while left:
        k = len(order) + 1
        d = min(left, key=lambda d: (round(_stage(run + seg[d], k, bits, slope), 9),
                                     side(d) == last, d))
        order.append(d)
        left.remove(d)
        run, last = run + seg[d], side(d) or last
    return order


def build_map(order=None):
    """The map; order is the list of d for T1..T15 (the greedy order when None)."""
    return _assemble(*_binary_split(), tuple(greedy_order() if order is None else order))


def check_map(m):
    """Raise ValueError with the cause when the map breaks one of its rules."""
    if set(m.owner) != ACTIVE | RING:
        raise ValueError("map positions are not the 16x16 cells and their dummy ring")
    for cell, who in m.owner.items():
        if not isinstance(who, str):
            raise ValueError(f"cell {cell} has {len(who)} owners: {list(who)}")
        if who != "dummy" and who not in COUNT:
            raise ValueError(f"cell {cell} has an unknown owner {who!r}")
        if (who == "dummy") != (cell in RING):
            raise ValueError(f"cell {cell} is owned by {who}: the ring and only the ring is dummy")
    if sorted(m.segment_order) != list(PLAIN):
        raise ValueError(f"segment order {m.segment_order} is not a permutation of 1..15")
    for name, n in COUNT.items():
        cs = m.cells(name)
        if len(cs) != n:
            raise ValueError(f"{name} owns {len(cs)} cells, not {n}")
        d = m.segment_order[int(name[1:]) - 1] if name[0] == "T" else 0
        off = [cell for cell in cs if (cell[1] - cell[0]) % N != d]
        if off:
            raise ValueError(f"{name} has cells {off} off its diagonal d = {d}")
        tol = 0.0 if name[0] == "T" else 0.5
        rc, cc = m.centroid(name)
        if abs(rc - CENTRE) > tol or abs(cc - CENTRE) > tol:
            raise ValueError(f"{name} centroid ({rc}, {cc}) is over {tol} cell from the centre")
    for group in (("B1",), ("B2",), ("B3",), ("B0", "spare")):
        cs = {cell for name in group for cell in m.cells(name)}
        if cs != {(N - 1 - r, N - 1 - c) for r, c in cs}:
            raise ValueError(f"{'+'.join(group)} cells are not in pairs symmetric about the centre")


def draw(m, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    fixed = {"B0": "#d62728", "B1": "#ff7f0e", "B2": "#e377c2", "B3": "#8c564b", "spare": "white",
             "dummy": "0.8"}
    cmap = plt.get_cmap("viridis")
    fig, ax = plt.subplots(figsize=(6.6, 7.0))
    for (r, c), who in m.owner.items():
        if who[0] == "T":
            k = int(who[1:])
            face, label, ink = cmap((k - 1) / 14), str(k), "white" if k <= 9 else "black"
        else:
            face, label = fixed[who], {"spare": "S", "dummy": "D"}.get(who, who)
            ink = "white" if who in ("B0", "B3") else "black"
        ax.add_patch(Rectangle((c - 0.5, r - 0.5), 1, 1, facecolor=face, edgecolor="k", lw=0.3))
        ax.text(c, r, label, ha="center", va="center", fontsize=6.5, color=ink)
    ax.add_patch(Rectangle((-0.5, -0.5), N, N, fill=False, edgecolor="k", lw=1.5))
    ax.set(xlim=(-1.5, N + 0.5), ylim=(-1.5, N + 0.5), aspect="equal", xticks=range(-1, N + 1),
           yticks=range(-1, N + 1), xlabel="column c", ylabel="row r")
    ax.tick_params(labelsize=6)
    ax.set_title("ampdac_array map: B0..B3 binary, S spare, 1..15 segment turn-on order,"
                 " D dummy\nd = (c - r) mod 16 of segments 1..15: "
                 + " ".join(map(str, m.segment_order))
                 + "\ngenerated by python -m larvix.placement --png " + str(path), fontsize=7.5)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.placement",
                                 description="ampdac_array matrix map and its gradient INL")
    ap.add_argument("--png", help="draw the map to this PNG")
    args = ap.parse_args(argv)
    m, plain = build_map(), build_map(PLAIN)
    check_map(m)
    print("segment order, d for T1..T15:", " ".join(map(str, m.segment_order)))
    for kind in ("linear", "quadratic"):
        print(f"{kind} gradient of 1 LSB peak-to-peak, max |INL| of one matrix:"
              f" chosen order {gradient_inl(m, kind):.3f} LSB,"
              f" plain order d = 1..15 {gradient_inl(plain, kind):.3f} LSB")
    if args.png:
        draw(m, args.png)
        print("wrote", args.png)


if __name__ == "__main__":
    main()
