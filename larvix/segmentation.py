"""Segmentation study of the amplitude DAC: DNL yield and area of every split of the 8 bits."""
import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import special

from larvix import pelgrom, placement, sizing, spice, unitcell
from larvix.layout.array import PITCH

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "designs" / "ampdac" / "segmentation"
REPORTS = STUDY / "reports"
PAGE = ROOT / "designs" / "ampdac" / "docs" / "segmentation.md"
OPERATING = STUDY / "operating_points.json"
MARKER = "<!-- the part below is written by make segment -->"

BITS = 8
CODES = 2 ** BITS
SPLITS = tuple(range(BITS + 1))
CHOSEN = 4
TARGET_YIELD = 0.999
SAMPLES = 200_000
CHUNK = 20_000
SEED = 18
RING_CELLS = placement.N + 2
# ampdac_logic: the input register and two banks of 19
LOGIC_REGISTERS = 8 + 2 * 19
REGISTER_CELL = re.compile(r"sg13g2_(df|sdf|dl)\w*")
CARRY_TOLERANCE = 0.01
# a loss of 1 % is 2000 of the 200000 arrays, about 2 % of counting noise
THERMOMETRIC_LOSS = 0.01
THERMOMETRIC_TOLERANCE = 0.10
# L of the unit from that of the smallest size the sizing characterised, where it is held
LENGTH_GRID = np.round(np.arange(sizing.SCALES[0] * sizing.ASPECT_UM[1], 3.6001, 0.03), 3)
WIDTH_GRID = 0.005
WIDTH_PASSES = 4
CURRENT_TOLERANCE = 0.005


class SegmentationError(Exception):
    pass


# --- inputs: the fit and the Yosys reports -----------------------------------------------

@dataclass
class Law:
    params: tuple          # A, s_W, s_L of the current fit, V um
    drawn: tuple           # W, L of the drawn current source, um
    ir_inl_lsb: float      # the sizing's INL of the VSS drop, the same for every split
    lengths: np.ndarray    # L of the current source over the grid, um
    widths: np.ndarray     # W that holds the drawn unit's current at each L, um
    gm_over_id: np.ndarray  # of the current source, tt, 1.08 V
    current: np.ndarray    # A

    def at(self, values, l_um):
        """A figure of the operating points between grid lengths; off the grid is an error."""
        if not self.lengths[0] - 1e-9 <= l_um <= self.lengths[-1] + 1e-9:
            raise SegmentationError(f"L {l_um:.3f} um is off the operating points' grid "
                                    f"{self.lengths[0]:g} to {self.lengths[-1]:g} um")
        return float(np.interp(l_um, self.lengths, values))

    def size(self, l_um):
        return self.at(self.widths, l_um), l_um

    def sigma(self, l_um):
        """sigma(I)/I of the unit of this L: its own gm/ID times the law."""
        return self.at(self.gm_over_id, l_um) * float(pelgrom.law(self.params, *self.size(l_um)))

    def length_for(self, sigma_u):
        """The shortest L of the grid's range whose unit has at most this sigma."""
        low, high = float(self.lengths[0]), float(self.lengths[-1])
        if self.sigma(low) <= sigma_u:
            return low
        if self.sigma(high) > sigma_u:
            raise SegmentationError(f"no unit up to L {high:g} um reaches sigma_u {100 * sigma_u:.3f} %")
        while high - low > 1e-7:
            middle = (low + high) / 2
            low, high = (low, middle) if self.sigma(middle) <= sigma_u else (middle, high)
        return high

    @property
    def drawn_sigma(self):
        return self.sigma(self.drawn[1])


def read_sizing(path=sizing.SIZING_JSON):
    """The fitted law, drawn unit (W, L) and VSS term of sizing.json."""
    try:
        data = json.loads(Path(path).read_text())
        fit = data["fit_mv_um"]
        params = tuple(1e-3 * float(fit[key]) for key in ("a", "s_w", "s_l"))
        drawn = (float(data["cs"]["w_um"]), float(data["cs"]["l_um"]))
        ir_inl_lsb = float(data["ir_inl_lsb"])
    except FileNotFoundError:
        raise SegmentationError(f"missing sizing file {path}: run `make size`") from None
    except (OSError, KeyError, TypeError, ValueError) as err:
        raise SegmentationError(f"unreadable sizing file {path}: {err!r}") from None
    values = (*params, *drawn, ir_inl_lsb)
    if not all(math.isfinite(v) and v >= 0 for v in values) or params[0] <= 0 or min(drawn) <= 0:
        raise SegmentationError(f"sizing file {path}: a fit term or size is not a positive number")
    return params, drawn, ir_inl_lsb


def read_law(path=sizing.SIZING_JSON, operating=OPERATING):
    """The fitted law of sizing.json with the unit's operating points over the length grid."""
    params, drawn, ir_inl_lsb = read_sizing(path)
    table = read_operating(operating)
    k = int(np.argmin(np.abs(table[:, 0] - drawn[1])))
    if abs(table[k, 0] - drawn[1]) > 1e-6 or abs(table[k, 1] - drawn[0]) > 1e-6:
        raise SegmentationError(f"operating points {operating} do not hold the drawn unit "
                                f"{drawn[0]:g}/{drawn[1]:g} um")
    return Law(params, drawn, ir_inl_lsb, *table.T)


def width_step(w_um):
    return round(w_um / WIDTH_GRID) * WIDTH_GRID


def measure_operating(folder, drawn, path=OPERATING, jobs=None):
    """Nominal operating points of the unit over the length grid at tt and 1.08 V, each L
    with the W that holds the drawn unit's current, written to the study's generated file.
    The switch is as wide as the source, as drawn."""
    lengths = [float(l) for l in LENGTH_GRID]
    widths = [width_step(drawn[0] * l / drawn[1]) for l in lengths]
    target = None
    for attempt in range(WIDTH_PASSES):
        units = [(w, l, w) for w, l in zip(widths, lengths)]
        points = unitcell.operating_points(units, Path(folder) / f"pass{attempt}", "mos_tt", unitcell.VDD_V,
                                           unitcell.TEMP_C, jobs)
        if target is None:
            target = points[lengths.index(drawn[1])]["current_a"]
        off = max(abs(p["current_a"] / target - 1) for p in points)
        if off <= CURRENT_TOLERANCE:
            break
        widths = [width_step(w * target / p["current_a"]) for w, p in zip(widths, points)]
    else:
        raise SegmentationError(f"after {WIDTH_PASSES} passes a unit's current is {100 * off:.2f} % off "
                                f"the drawn unit's {1e6 * target:.3f} uA")
    doc = {"generator": "python -m larvix.segmentation --measure (make segment)",
           "note": "generated file; do not edit",
           "what": f"nominal operating point of ampdac_unit at mos_tt, {unitcell.VDD_V} V, "
                   f"{unitcell.TEMP_C} C, RF at {unitcell.RF_BIAS_V} V; each L with the W that holds the "
                   f"drawn unit's current within {100 * CURRENT_TOLERANCE:g} %",
           "points": [{"l_um": l, "w_um": w, "gm_over_id": float(f"{p['gm_over_id']:.6g}"),
                       "current_a": float(f"{p['current_a']:.6g}")}
                      for w, l, p in zip(widths, lengths, points)]}
    Path(path).write_text(json.dumps(doc, indent=1) + "\n")


def read_operating(path=OPERATING):
    """L, W, gm/ID and current of the committed operating points; they must cover the grid."""
    try:
        points = json.loads(Path(path).read_text())["points"]
        table = np.array([[float(p[key]) for key in ("l_um", "w_um", "gm_over_id", "current_a")]
                          for p in points])
    except FileNotFoundError:
        raise SegmentationError(f"missing operating points {path}: run `make segment`") from None
    except (OSError, KeyError, TypeError, ValueError) as err:
        raise SegmentationError(f"unreadable operating points {path}: {err!r}") from None
    if table.shape != (len(LENGTH_GRID), 4) or not np.allclose(table[:, 0], LENGTH_GRID, atol=1e-9):
        raise SegmentationError(f"operating points {path} do not cover L {LENGTH_GRID[0]:g} to "
                                f"{LENGTH_GRID[-1]:g} um in steps of {LENGTH_GRID[1] - LENGTH_GRID[0]:g}")
    if not np.all(np.isfinite(table)) or np.any(table[:, 1:] <= 0):
        raise SegmentationError(f"operating points {path}: a width, gm/ID or current is not a positive number")
    return table


@dataclass
class Stat:
    module: str
    area: float            # um2
    sequential: float      # um2
    port_bits: int
    cells: dict            # name -> count


CELL_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(sg13g2_\w+)\s*$")
TOTAL_LINE = re.compile(r"^\s*(\d+)\s+(\S+)\s+cells\s*$")
AREA_LINE = re.compile(r"^\s*Chip area for module '\\?([\w$]+)': ([0-9.eE+-]+)\s*$")
SEQUENTIAL_LINE = re.compile(r"^\s*of which used for sequential elements: ([0-9.eE+-]+)")
PORT_BITS_LINE = re.compile(r"^\s*(\d+)\s+-\s+port bits\s*$")


def read_stat(path):
    """Chip area, sequential area, port bits and cells of one Yosys stat report."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SegmentationError(f"missing Yosys report {path}: run `make segment`") from None
    except (OSError, UnicodeDecodeError) as err:
        raise SegmentationError(f"unreadable Yosys report {path}: {err}") from None
    found = {"area": [], "sequential": [], "port_bits": [], "total": []}
    cells = {}
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            continue
        try:
            if match := CELL_LINE.match(line):
                cells[match[3]] = cells.get(match[3], 0) + int(match[1])
            elif match := TOTAL_LINE.match(line):
                found["total"].append(int(match[1]))
            elif match := AREA_LINE.match(line):
                found["area"].append((match[1], float(match[2])))
            elif match := SEQUENTIAL_LINE.match(line):
                found["sequential"].append(float(match[1]))
            elif match := PORT_BITS_LINE.match(line):
                found["port_bits"].append(int(match[1]))
        except ValueError:
            raise SegmentationError(f"Yosys report {path.name} line {number}: not a number: {line!r}") from None
    for key, what in (("area", "chip area"), ("sequential", "sequential area"), ("port_bits", "port bits"),
                      ("total", "cell count")):
        if len(found[key]) != 1:
            raise SegmentationError(f"Yosys report {path.name}: {len(found[key])} lines of its {what}, "
                                    "expected exactly one")
    (module, area), sequential = found["area"][0], found["sequential"][0]
    if sum(cells.values()) != found["total"][0]:
        raise SegmentationError(f"Yosys report {path.name}: its cells add up to {sum(cells.values())}, "
                                f"not the {found['total'][0]} it states")
    if not (math.isfinite(area) and 0 <= sequential <= area):
        raise SegmentationError(f"Yosys report {path.name}: chip area {area}, sequential {sequential}")
    return Stat(module, area, sequential, found["port_bits"][0], cells)


def decoder_outputs(m):
    return 2 ** m - 1


def decoder_report(m, reports=REPORTS):
    return Path(reports) / f"thermometer_decoder_{m}.txt"


def decoder_area(m, reports=REPORTS):
    """Cell area of the m-bit decoder; at m = 0 there is no decoder and no report."""
    if m == 0:
        return 0.0
    path = decoder_report(m, reports)
    stat = read_stat(path)
    if stat.module != "thermometer_decoder":
        raise SegmentationError(f"{path.name} is the report of {stat.module}")
    if stat.port_bits != m + decoder_outputs(m):
        raise SegmentationError(f"{path.name}: {stat.port_bits} port bits, not the "
                                f"{m} inputs and {decoder_outputs(m)} outputs of an {m}-bit decoder")
    if stat.sequential:
        raise SegmentationError(f"{path.name}: the decoder holds registers")
    return stat.area


def register_area(reports=REPORTS):
    """Area of the register that ampdac_logic's synthesis maps its banks to."""
    path = Path(reports) / "ampdac_logic.txt"
    stat = read_stat(path)
    registers = sum(n for name, n in stat.cells.items() if REGISTER_CELL.fullmatch(name))
    if stat.module != "ampdac_logic" or registers != LOGIC_REGISTERS:
        raise SegmentationError(f"{path.name}: {registers} registers of {stat.module}, expected "
                                f"{LOGIC_REGISTERS} of ampdac_logic")
    return stat.sequential / registers


# --- Monte Carlo of the core ---------------------------------------------------------------

def unit_cells():
    """Map cell (r, c) of matrix A of each unit of the fully thermometric order; entry 0
    is the spare, entries 1..255 the units."""
    owner = placement.build_map()
    names = ["spare"] + [f"B{j}" for j in range(4)] + [f"T{t}" for t in range(1, 16)]
    cells = [cell for name in names for cell in owner.cells(name)]
    if len(cells) != CODES or len(set(cells)) != CODES:
        raise SegmentationError("the matrix map does not give each unit one cell")
    return cells


def core_units(draws):
    """Deviation of each unit of the core (both matrices, one LSB of two units) from its
    cells' draws of shape (samples, 2, 16, 16); matrix B is A turned about the centre."""
    cells = unit_cells()
    rows = np.array([r for r, _ in cells])
    columns = np.array([c for _, c in cells])
    a = draws[:, 0, rows, columns]
    b = draws[:, 1, placement.N - 1 - rows, placement.N - 1 - columns]
    units = (a + b) / 2
    units[:, 0] = 0.0
    return units


def code_deviation(units, m):
    """Sum of the unit deviations that each code turns on, (samples, 256), for m
    thermometer bits."""
    size = 2 ** (BITS - m)
    running = np.zeros((len(units), 2 ** m))
    if m:
        running[:, 1:] = np.cumsum(units[:, size:].reshape(len(units), -1, size).sum(axis=2), axis=1)
    low = np.arange(size)
    binary = np.zeros((len(units), size))
    for j in range(BITS - m):
        binary += units[:, 2 ** j:2 ** (j + 1)].sum(axis=1)[:, None] * ((low >> j) & 1)
    return (running[:, :, None] + binary[:, None, :]).reshape(len(units), CODES)


def steps(deviation):
    """a_k of every step (deviation of the step from one LSB before the endpoint scaling)
    and b, the endpoint's deviation over 255."""
    return np.diff(deviation, axis=1), deviation[:, -1] / (CODES - 1)


def critical_sigma(deviation, limit=sizing.DNL_LIMIT_LSB):
    """The largest sigma_u at which each array keeps |DNL| <= limit at every step:
    sigma_u (a_k - b) / (1 + sigma_u b) is linear in sigma_u on both sides of the bound."""
    a, b = steps(deviation)
    worst = np.abs(a - b[:, None]).max(axis=1) - limit * b
    with np.errstate(divide="ignore"):
        return np.where(worst > 0, limit / worst, np.inf)


def dnl(deviation, sigma_u):
    a, b = steps(deviation)
    return sigma_u * (a - b[:, None]) / (1 + sigma_u * b[:, None])


def yield_at(critical, sigma_u):
    """Share of arrays that pass at this sigma_u."""
    critical = np.asarray(critical, dtype=float)
    if critical.size == 0 or np.isnan(critical).any():
        raise SegmentationError("no arrays, or an array without a figure")
    return float(np.count_nonzero(critical >= sigma_u) / critical.size)


def meets(share, target=TARGET_YIELD):
    return share >= target


def sigma_for_yield(critical, target=TARGET_YIELD):
    """The largest sigma_u at which the share of passing arrays is at least target."""
    ordered = np.sort(np.asarray(critical, dtype=float))
    if ordered.size == 0 or np.isnan(ordered).any():
        raise SegmentationError("no arrays, or an array without a figure")
    fails = int(math.floor((1 - target) * ordered.size + 1e-9))
    if fails >= ordered.size:
        raise SegmentationError(f"target {target} is below what {ordered.size} arrays can resolve")
    return float(ordered[fails])


def carry_sigma(m, sigma_u):
    """Closed form: sigma of the DNL at a carry of split m, in LSB of the core."""
    size = 2 ** (BITS - m)
    return sigma_u * math.sqrt((2 * size - 1) / 2)


def carry_codes(m):
    size = 2 ** (BITS - m)
    return [size * t for t in range(1, 2 ** m)]


def monte_carlo(law, samples=SAMPLES, seed=SEED, chunk=CHUNK):
    """Critical sigma of every array for every split, and the DNL at the chosen split's
    carries at the drawn unit's sigma."""
    if samples <= 0 or chunk <= 0:
        raise SegmentationError("the Monte Carlo needs at least one array")
    generator = np.random.default_rng(seed)
    critical = {m: [] for m in SPLITS}
    carries, drawn = [], law.drawn_sigma
    codes = np.array(carry_codes(CHOSEN))
    left = samples
    while left:
        count = min(chunk, left)
        units = core_units(generator.standard_normal((count, 2, placement.N, placement.N)))
        for m in SPLITS:
            deviation = code_deviation(units, m)
            critical[m].append(critical_sigma(deviation))
            if m == CHOSEN:
                carries.append(dnl(deviation, drawn)[:, codes - 1])
        left -= count
    return {m: np.concatenate(parts) for m, parts in critical.items()}, np.concatenate(carries)


def check_carries(carries, sigma_u, tolerance=CARRY_TOLERANCE):
    """Monte Carlo spread at each carry of the chosen split over its closed form; a ratio
    past the tolerance fails."""
    ratios = np.asarray(carries).std(axis=0, ddof=1) / carry_sigma(CHOSEN, sigma_u)
    if ratios.size != len(carry_codes(CHOSEN)) or not np.all(np.isfinite(ratios)):
        raise SegmentationError("the carries' spread is missing or not finite")
    worst = float(ratios[np.argmax(np.abs(ratios - 1))])
    return worst, abs(worst - 1) <= tolerance


def thermometric_loss(sigma_u, limit=sizing.DNL_LIMIT_LSB):
    """Closed form of the fully thermometric split: each step is one unit of each matrix,
    independent of the others, so the loss is 1 - (1 - p)^255 with p = P(|step| > limit).
    A step's spread is sigma_u / sqrt(2), so p = erfc(limit / sigma_u)."""
    p = math.erfc(limit / sigma_u)
    return 1 - (1 - p) ** (CODES - 1)


def sigma_for_thermometric_loss(loss, limit=sizing.DNL_LIMIT_LSB):
    p = 1 - (1 - loss) ** (1 / (CODES - 1))
    return limit / float(special.erfcinv(p))


def check_thermometric(critical, loss=THERMOMETRIC_LOSS, tolerance=THERMOMETRIC_TOLERANCE):
    """Monte Carlo loss of the fully thermometric split over its closed form, at the sigma_u
    where the closed form loses the given share."""
    sigma_u = sigma_for_thermometric_loss(loss)
    ratio = (1 - yield_at(critical, sigma_u)) / thermometric_loss(sigma_u)
    return sigma_u, ratio, abs(ratio - 1) <= tolerance


# --- cost and ranking ----------------------------------------------------------------------

@dataclass
class Split:
    m: int
    w_um: float            # current source
    l_um: float
    sigma_u: float
    yield_sized: float
    yield_drawn: float
    decoder_um2: float
    register_um2: float

    @property
    def lines(self):
        return decoder_outputs(self.m) + BITS - self.m

    @property
    def registers(self):
        return 2 * self.lines

    @property
    def frames_um2(self):
        x, y = sizing.frame(self.w_um, self.l_um)
        return sizing.FRAMES * x * y

    @property
    def routing_um2(self):
        x, y = sizing.frame(self.w_um, self.l_um)
        return 2 * self.lines * PITCH * RING_CELLS * (x + y)

    @property
    def registers_um2(self):
        return self.registers * self.register_um2

    @property
    def total_um2(self):
        return self.frames_um2 + self.routing_um2 + self.decoder_um2 + self.registers_um2


def inl(split, law):
    """The sizing's INL at 3 sigma of a split's unit, with the VSS term."""
    return sizing.INL_SIGMAS * sizing.INL_SPREAD * split.sigma_u + law.ir_inl_lsb


def total_area(m, size, decoder_um2, register_um2):
    return Split(m, *size, 0.0, 0.0, 0.0, decoder_um2, register_um2).total_um2


def rank(splits):
    """1 for the smallest total; splits of equal totals take the lower m first."""
    ordered = sorted(splits, key=lambda s: (s.total_um2, s.m))
    return {s.m: k for k, s in enumerate(ordered, 1)}


def study(law, critical, decoders, register_um2):
    """Each split sized for the target yield, with its cost."""
    drawn = law.drawn_sigma
    splits = []
    for m in SPLITS:
        l_um = law.length_for(sigma_for_yield(critical[m]))
        sigma_u = law.sigma(l_um)
        splits.append(Split(m, *law.size(l_um), sigma_u, yield_at(critical[m], sigma_u), yield_at(critical[m], drawn),
                            decoders[m], register_um2))
    return splits


def verdict(splits):
    """The chosen split's total over the best's, and whether it is within 10 %."""
    best = min(s.total_um2 for s in splits)
    chosen = next(s for s in splits if s.m == CHOSEN)
    return chosen.total_um2 / best, chosen.total_um2 <= 1.10 * best


# --- the page --------------------------------------------------------------------------------

def percent(share):
    return f"{100 * share:.3f} %"


def table(splits, law):
    ranks = rank(splits)
    lines = ["| m | units a segment | lines | unit W / L (um) | WL (um2) | gm/ID (1/V) | unit current (uA) "
             "| sigma_u | yield, sized unit "
             "| yield, drawn unit | INL (LSB) | frames (um2) | routing (um2) | decoder (um2) "
             "| registers | registers (um2) | total (um2) | rank |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for s in splits:
        w, l = s.w_um, s.l_um
        lines.append(f"| {s.m} | {2 ** (BITS - s.m)} | {s.lines} | {w:.3f} / {l:.3f} | {w * l:.3f} "
                     f"| {law.at(law.gm_over_id, l):.2f} | {1e6 * law.at(law.current, l):.2f} "
                     f"| {100 * s.sigma_u:.2f} % | {percent(s.yield_sized)} | {percent(s.yield_drawn)} "
                     f"| {inl(s, law):.3f} | {s.frames_um2:.0f} | {s.routing_um2:.0f} | {s.decoder_um2:.1f} "
                     f"| {s.registers} | {s.registers_um2:.0f} | {s.total_um2:.0f} | {ranks[s.m]} |")
    return lines


def draw(splits, law, critical, decoders, register_um2, path, samples):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    floor = 1 / samples
    fig, ax = plt.subplots(figsize=(7.6, 5.0))
    colours = plt.get_cmap("viridis")
    for s in splits:
        totals = [total_area(s.m, law.size(l), decoders[s.m], register_um2) for l in LENGTH_GRID]
        losses = [max(1 - yield_at(critical[s.m], law.sigma(l)), floor) for l in LENGTH_GRID]
        colour = colours(s.m / BITS)
        ax.plot(totals, losses, color=colour, lw=1.2, label=f"m = {s.m}")
        ax.plot([s.total_um2], [max(1 - s.yield_sized, floor)], "o", color=colour, ms=5)
    # dots within 1 % of each other share a label; labels alternate above and below
    groups = []
    for s in sorted(splits, key=lambda s: s.total_um2):
        if groups and s.total_um2 < 1.01 * groups[-1][0].total_um2 and s.yield_sized == groups[-1][0].yield_sized:
            groups[-1].append(s)
        else:
            groups.append([s])
    for k, group in enumerate(groups):
        ax.annotate(",".join(str(s.m) for s in group), (group[0].total_um2, max(1 - group[0].yield_sized, floor)),
                    xytext=(0, 6 if k % 2 == 0 else -12), textcoords="offset points", ha="center", fontsize=7)
    ax.axhline(1 - TARGET_YIELD, color="k", lw=0.8, ls="--")
    ax.annotate(f"target, {percent(TARGET_YIELD)} yield", (0.78, 1 - TARGET_YIELD), xytext=(0, 3),
                xycoords=("axes fraction", "data"), textcoords="offset points", fontsize=7)
    ax.set(xscale="log", yscale="log", xlabel="total area (um2)", ylabel="share of arrays with |DNL| > 0.5 LSB",
           ylim=(0.5 * floor, 1.2))
    ax.set_title(f"DNL loss against area, unit L {LENGTH_GRID[0]:g} to {LENGTH_GRID[-1]:g} um; dots at the "
                 f"sized unit, labelled with m\n{samples} arrays, seed {SEED}; losses below 1/{samples} drawn at 1/{samples}; "
                 "generated by python -m larvix.segmentation", fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=3)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def describe_tree():
    try:
        return subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"


def yosys_version():
    try:
        return subprocess.run(["yosys", "-V"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise SegmentationError(f"yosys -V failed: {err}") from None


def results(splits, law, ratio_and_ok, carry, thermometric, register_um2, run):
    ratio, within = ratio_and_ok
    worst, agree = carry
    sigma_t, ratio_t, agree_t = thermometric
    drawn = law.drawn_sigma
    best = min(splits, key=lambda s: (s.total_um2, s.m))
    lines = ["",
             "## Results",
             "",
             f"This part was written by `make segment` on {run['date']}, from the tree at {run['tree']}, "
             f"on {run['cores']} cores in {run['seconds']:.0f} s for the Monte Carlo, the table and the picture. "
             f"The Monte Carlo drew {run['samples']} arrays of two matrices with seed {SEED}. The decoders "
             f"and ampdac_logic were synthesised by {run['yosys']}, and their reports are kept in "
             "designs/ampdac/segmentation/reports.",
             "",
             f"The law gives the drawn unit (W {law.drawn[0]:g} / L {law.drawn[1]:g} um, gm/ID "
             f"{law.at(law.gm_over_id, law.drawn[1]):.3f} /V) sigma_u = {100 * drawn:.3f} %. From L "
             f"{LENGTH_GRID[0]:g} to {LENGTH_GRID[-1]:g} um, with W from {law.widths[0]:g} to "
             f"{law.widths[-1]:g} um to hold its current within {100 * CURRENT_TOLERANCE:g} % "
             f"({1e6 * law.current.min():.2f} to {1e6 * law.current.max():.2f} uA), the unit's gm/ID runs "
             f"from {law.gm_over_id.max():.2f} to {law.gm_over_id.min():.2f} /V. A register is "
             f"{register_um2:.2f} um2.",
             ""]
    lines += table(splits, law)
    limit = sizing.spec_max("inl")
    over = [s.m for s in splits if inl(s, law) > limit]
    lines += ["",
              f"The INL column is the sizing's figure at 3 sigma, {sizing.INL_SIGMAS:g} x {sizing.INL_SPREAD:.2f} x "
              f"sigma_u for the mismatch and {law.ir_inl_lsb:.3f} LSB for the VSS drop at ff, against the "
              f"row's {limit:g} LSB. "
              + (f"The unit of m = {', '.join(map(str, over))} misses it. Such a split needs a larger unit than "
                 "its DNL yield asks for, which only raises its total." if over else
                 "Every split's unit meets it."),
              ""]
    chosen = next(s for s in splits if s.m == CHOSEN)
    if within:
        lines.append(f"The 4+4 split ranks {rank(splits)[CHOSEN]} of 9, at {ratio:.3f} times the best "
                     f"total (m = {best.m}), within 10 %.")
    else:
        lines.append(f"The 4+4 split ranks {rank(splits)[CHOSEN]} of 9, at {ratio:.3f} times the best "
                     f"total (m = {best.m}), more than 10 % above it, so the study's row stays open.")
    if best.m != CHOSEN:
        wiring = lambda s: s.routing_um2 + s.decoder_um2 + s.registers_um2  # noqa: E731
        lines[-1] += (f" Against m = {best.m}, the 4+4 split saves {best.frames_um2 - chosen.frames_um2:.0f} um2 "
                      f"of frames and spends {wiring(chosen) - wiring(best):.0f} um2 more on routing, "
                      "decoder and registers.")
    lines += ["",
              f"Closed form against the Monte Carlo: at sigma_u = {100 * drawn:.3f} % the spread at the "
              f"15 carries of the 4+4 split is {worst:.4f} times sigma_u x sqrt(31/2) at the worst carry, "
              + ("within" if agree else "outside") + f" the {100 * CARRY_TOLERANCE:g} % tolerance.",
              "",
              f"The yield itself is checked on the fully thermometric split, whose steps are independent: "
              f"at sigma_u = {100 * sigma_t:.2f} % the closed form loses {100 * THERMOMETRIC_LOSS:g} % of "
              f"the arrays and the Monte Carlo {100 * THERMOMETRIC_LOSS * ratio_t:.3f} %, {ratio_t:.3f} times "
              "as many, " + ("within" if agree_t else "outside")
              + f" the {100 * THERMOMETRIC_TOLERANCE:g} % tolerance.",
              "",
              "![DNL loss against area](segmentation.png)",
              ""]
    return lines


def wrap(lines, width=90):
    """Prose lines wrapped as the page's own; table, heading and picture lines as they are."""
    out = []
    for line in lines:
        out += [line] if line[:1] in ("|", "#", "!", "") else textwrap.wrap(line, width, break_on_hyphens=False)
    return out


def write_page(lines, page=PAGE):
    text = Path(page).read_text()
    if text.count(MARKER) != 1:
        raise SegmentationError(f"{page} must hold the line {MARKER!r} exactly once")
    head = text[:text.index(MARKER) + len(MARKER)]
    Path(page).write_text(head + "\n" + "\n".join(wrap(lines)))


def run(reports=REPORTS, sizing_path=sizing.SIZING_JSON, samples=SAMPLES):
    """The study's splits and checks, from the committed reports and sizing file."""
    law = read_law(sizing_path)
    decoders = {m: decoder_area(m, reports) for m in SPLITS}
    register_um2 = register_area(reports)
    critical, carries = monte_carlo(law, samples)
    splits = study(law, critical, decoders, register_um2)
    carry = check_carries(carries, law.drawn_sigma)
    return law, decoders, register_um2, critical, splits, carry, check_thermometric(critical[BITS])


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.segmentation", description=__doc__)
    ap.add_argument("--reports", default=str(REPORTS), help="folder of the Yosys stat reports")
    ap.add_argument("--sizing", default=str(sizing.SIZING_JSON), help="sizing.json with the fitted law")
    ap.add_argument("--page", help="write the results into this page below its marker line")
    ap.add_argument("--png", help="draw the picture to this PNG")
    ap.add_argument("--measure", metavar="FOLDER",
                    help="first write the unit's operating points over the length grid, ngspice in FOLDER")
    args = ap.parse_args(argv)
    started = time.monotonic()
    try:
        if args.measure:
            measure_operating(args.measure, read_sizing(args.sizing)[1])
        law, decoders, register_um2, critical, splits, carry, thermometric = run(args.reports, args.sizing)
        ratio = verdict(splits)
        if args.png:
            draw(splits, law, critical, decoders, register_um2, args.png, SAMPLES)
        info = {"date": time.strftime("%Y-%m-%d"), "tree": describe_tree(), "cores": spice.workers(),
                "seconds": time.monotonic() - started, "samples": SAMPLES, "yosys": yosys_version()}
        lines = results(splits, law, ratio, carry, thermometric, register_um2, info)
        if args.page:
            write_page(lines, args.page)
    except (SegmentationError, spice.SpiceError, unitcell.UnitError) as err:
        print(f"segmentation: {err}", file=sys.stderr)
        return 1
    print("\n".join(lines[lines.index("## Results") + 2:]))
    if not (carry[1] and thermometric[2]):
        print("segmentation: FAIL: the Monte Carlo differs from the closed form")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
