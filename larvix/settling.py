"""Post script of the DAC's settle bench: settling time after each bank's clock edge."""
import os
import sys
from pathlib import Path

import numpy as np

TRACE = "settle_trace.txt"
COLUMNS = 6
MIN_POINTS = 100
MIN_EDGES = 3
MIN_SWING_V = 0.1
WINDOW_S = 1e-9
CODES = 256


class SettlingError(Exception):
    pass


def read_rows(path, columns=COLUMNS, min_points=MIN_POINTS):
    """The rows of a wrdata file, each `x y` per vector: every row of columns finite numbers,
    at least min_points rows, every x column alike and x never falling."""
    path = Path(path)
    if not path.is_file():
        raise SettlingError(f"missing {path}: the bench's wrdata did not write its trace")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != columns:
                raise ValueError
            row = [float(w) for w in words]
        except ValueError:
            raise SettlingError(f"{path.name} line {number}: not {columns} numbers: {line!r}") from None
        if not np.all(np.isfinite(row)):
            raise SettlingError(f"{path.name} line {number}: not finite: {line!r}")
        rows.append(row)

    if len(rows) < min_points:
        raise SettlingError(f"{path.name} holds {len(rows)} points, expected at least {min_points}")
    data = np.array(rows)
    time = data[:, 0]
    for column in range(2, columns, 2):
        worst = np.argmax(np.abs(data[:, column] - time))
        if abs(data[worst, column] - time[worst]) > 1e-9 * np.max(np.abs(time)):
            raise SettlingError(f"{path.name} line {worst + 1}: the time columns disagree")
    if np.any(np.diff(time) < 0):
        raise SettlingError(f"{path.name} line {np.argmax(np.diff(time) < 0) + 2}: time runs backwards")
    return data


def read_trace(path):
    """Time, iout, clk and interp of wrdata's rows `t iout t clk t interp`."""
    data = read_rows(path)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def crossings(time, wave, level):
    """Times where the wave crosses the level upwards and downwards, interpolated."""
    above = wave > level
    rising, falling = [], []
    for k in np.flatnonzero(above[1:] != above[:-1]):
        at = time[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k])
        (rising if above[k + 1] else falling).append(at)
    return rising, falling


def clock_edges(time, clk, interp):
    """(time, clock edge, INTERP high) of every clock edge, in time order."""
    low, high = clk.min(), clk.max()
    if high - low < MIN_SWING_V:
        raise SettlingError(f"clk swings {high - low:.3g} V only: no clock in the trace")
    middle = (low + high) / 2
    interp_low, interp_high = interp.min(), interp.max()
    threshold = (interp_low + interp_high) / 2 if interp_high - interp_low >= MIN_SWING_V else middle

    rising, falling = crossings(time, clk, middle)
    edges = [(at, "rise", bool(np.interp(at, time, interp) > threshold)) for at in rising]
    edges += [(at, "fall", bool(np.interp(at, time, interp) > threshold)) for at in falling]
    return sorted(edges)


def idle_edges(time, clk, interp):
    """Falling clock edges with INTERP low: they move no bank."""
    return [at for at, clock, high in clock_edges(time, clk, interp) if clock == "fall" and not high]


def bank_edges(time, clk, interp):
    """(time, clock edge, INTERP high) of every rising edge and of every falling edge with
    INTERP high, in time order."""
    edges = [edge for edge in clock_edges(time, clk, interp) if edge[1] == "rise" or edge[2]]
    if len(edges) < MIN_EDGES:
        raise SettlingError(f"the trace holds {len(edges)} bank edges, expected at least {MIN_EDGES}")
    for (first, _, _), (second, _, _) in zip(edges, edges[1:]):
        if second - first <= WINDOW_S:
            raise SettlingError(f"bank edges at {first * 1e9:.3f} and {second * 1e9:.3f} ns are closer "
                                f"than the {WINDOW_S * 1e9:g} ns target window: is the clock noisy?")
    return edges


def segment(time, wave, start, end):
    """Times and values from start to end, interpolated at both ends."""
    inside = (time > start) & (time < end)
    times = np.concatenate(([start], time[inside], [end]))
    return times, np.interp(times, time, wave)


def mean(time, wave, start, end):
    times, values = segment(time, wave, start, end)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(times)) / (end - start)


def settle_time(time, current, edge, end, target, band):
    """Time from the edge to the current's last exit from target +- band before end, or None
    when it is still outside in the last WINDOW_S before end."""
    times, values = segment(time, current, edge, end)
    deviation = values - target
    outside = np.flatnonzero(np.abs(deviation) > band)
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(times) - 1:
        return None
    boundary = np.copysign(band, deviation[k])
    exit_time = times[k] + (boundary - deviation[k]) / (deviation[k + 1] - deviation[k]) * (times[k + 1] - times[k])
    if exit_time > end - WINDOW_S:
        return None
    return exit_time - edge


def feedthrough(time, current, starts, targets, idle):
    """(largest |current - target|, its edge) over the edges that move no bank, each from the
    edge to the next bank edge against the target of the bank edge before it, or None when
    no such edge lies between two bank edges."""
    worst = None
    for at in idle:
        k = np.searchsorted(starts, at) - 1
        if not 0 <= k < len(targets):
            continue
        _, values = segment(time, current, at, starts[k + 1])
        peak = np.max(np.abs(values - targets[k]))
        if worst is None or peak > worst[0]:
            worst = (peak, at)
    return worst


def measure(time, current, clk, interp):
    """The table of bank edges, each a dict, and the figures. feedthrough_lsb and the time of
    its edge (feedthrough_edge_ns) are left out when no edge that moves no bank lies between
    two bank edges."""
    edges = bank_edges(time, clk, interp)
    starts = [edge for edge, _, _ in edges]
    targets = [mean(time, current, end - WINDOW_S, end) for end in starts[1:]]
    span = max(targets) - min(targets)
    if span <= 1e-6 * max(abs(min(targets)), abs(max(targets))):
        raise SettlingError(f"zero span ({span:.3g} A): the output current does not move with the code")
    lsb = span / (CODES - 1)

    table = []
    for k, (edge, clock, high) in enumerate(edges):
        row = {"edge_ns": edge * 1e9, "clock": clock, "mode": "interp" if high else "zoh",
               "target_ma": None, "step_lsb": None, "settle_ns": None}
        table.append(row)
        if k < len(targets):
            row["target_ma"] = targets[k] * 1e3
        if not 0 < k < len(targets):
            continue
        row["step_lsb"] = (targets[k] - targets[k - 1]) / lsb
        if abs(row["step_lsb"]) <= 0.5:
            continue
        settle = settle_time(time, current, edge, starts[k + 1], targets[k], lsb / 2)
        if settle is None:
            raise SettlingError(f"the {row['mode']} edge ({clock}) at {row['edge_ns']:.3f} ns, a step of "
                                f"{row['step_lsb']:+.1f} LSB, never settles: the current is still outside "
                                f"+-0.5 LSB in the last {WINDOW_S * 1e9:g} ns before the next bank edge")
        row["settle_ns"] = settle * 1e9

    worst = {}
    for mode in ("zoh", "interp"):
        judged = [row["settle_ns"] for row in table if row["mode"] == mode and row["settle_ns"] is not None]
        if not judged:
            raise SettlingError(f"no edge moves the output with the {mode} mode: the deck must step the code in both modes")
        worst[mode] = max(judged)
    count = sum(row["settle_ns"] is not None for row in table)
    figures = {"settle_ns": max(worst.values()), "settle_zoh_ns": worst["zoh"],
               "settle_interp_ns": worst["interp"], "settle_edges": count}

    # clock feedthrough after the edges that move no bank
    spike = feedthrough(time, current, starts, targets, idle_edges(time, clk, interp))
    if spike is not None:
        figures["feedthrough_lsb"] = spike[0] / lsb
        figures["feedthrough_edge_ns"] = spike[1] * 1e9
    return table, figures


def format_row(row):
    def number(value, form):
        return "-" if value is None else format(value, form)
    return (f"* {row['edge_ns']:10.3f} {row['clock']:>5} {row['mode']:>6} {number(row['target_ma'], '.5f'):>10} "
            f"{number(row['step_lsb'], '+.1f'):>8} {number(row['settle_ns'], '.3f'):>9}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise SettlingError("no run folder: give it as the argument or in SIGNOFF_DIR")
        table, result = measure(*read_trace(Path(run_dir) / TRACE))
    except (SettlingError, OSError, ValueError) as err:
        print(f"settling: {err}", file=sys.stderr)
        return 1

    print("*    edge_ns clock   mode  target_ma step_lsb settle_ns")
    for row in table:
        print(format_row(row))
    edge_ns = result.pop("feedthrough_edge_ns", None)
    if edge_ns is None:
        print("* no edge that moves no bank (a zoh falling edge) lies between two bank edges, "
              "so feedthrough_lsb is not measured")
    else:
        print(f"* {edge_ns:10.3f}  fall    zoh  feedthrough_lsb: this edge moves no bank")
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
