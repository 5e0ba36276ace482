"""Clock feedthrough onto the bank lines: coupling table, probe run and hand estimate."""
import argparse
import re
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from larvix import kit, parasitics, settling, spice

LINES = ([f"a_b[{bit}]" for bit in range(4)] + [f"a_t[{k}]" for k in range(1, 16)]
         + [f"b_b[{bit}]" for bit in range(4)] + [f"b_t[{k}]" for k in range(1, 16)])
CLOCK = re.compile(r"clk|clock", re.IGNORECASE)
UNIT_NETLIST = Path("designs/ampdac/netlist/ampdac_unit.spice")
PROBE_DECK = "probe.sp"
NETS_TRACE = "probe_nets.txt"
NETS_NAMES = "probe_nets.names"
UNIT_OP = "unit_off_op.txt"
BEFORE_S = 1e-9          # baseline before an edge
AFTER_S = 3e-9           # window of the bump after it
SLOPE_FROM_S = 0.2e-9    # clock slopes are read from just before the edge
TIE_OHM = 1e12
LIMIT = 2.0              # hand estimate and simulation agree within this factor
SMALLEST_LSB = 0.1       # a smaller spike is not compared


class FeedthroughError(Exception):
    pass


def units(line):
    """Unit cells whose switch a control line drives: 16 for a segment, 2^b for bit b."""
    kind, index = re.fullmatch(r"[ab]_([bt])\[(\d+)\]", line).groups()
    return 16 if kind == "t" else 2 ** int(index)


def probe_name(net):
    """ngspice reads a bracket in a vector name as an index, so the probe renames a[3] as a_3_."""
    return re.sub(r"\[(\d+)\]", r"_\1_", net)


# --- coupling table -------------------------------------------------------------------

def coupling_table(netlist):
    """{line: (to clock nets {net: F}, to OUT in F, total in F)} of a capacitance-only netlist."""
    # signoff ties floating nets to ground through 1e15 ohm; a wire's resistance is far below
    wires = [resistor for resistor in netlist.resistors if resistor.value < TIE_OHM]
    if wires:
        raise FeedthroughError(f"the netlist has wire resistors ({wires[0].name}): give the capacitance-only "
                               "extraction of the block")
    pairs = defaultdict(lambda: defaultdict(float))
    totals = defaultdict(float)
    for capacitor in netlist.capacitors:
        if capacitor.value < 0:
            raise FeedthroughError(f"capacitor {capacitor.name} (line {capacitor.line}) is negative")
        one, other = capacitor.a.lower(), capacitor.b.lower()
        if one == other:
            continue
        pairs[one][other] += capacitor.value
        pairs[other][one] += capacitor.value
        totals[one] += capacitor.value
        totals[other] += capacitor.value

    table = {}
    for line in LINES:
        if line not in totals:
            raise FeedthroughError(f"no capacitance on the control line {line}: not the block's netlist")
        clocks = {net: value for net, value in pairs[line].items() if CLOCK.search(net)}
        table[line] = (dict(sorted(clocks.items(), key=lambda item: -item[1])), pairs[line].get("out", 0.0),
                       totals[line])
    return table


# --- probe run ------------------------------------------------------------------------

def probe_deck(run_sp, clock_nets, unit_switch):
    """The settle deck of a signoff run with the lines and clock nets saved, and one unit with
    its switch off for the overlap capacitance of that switch at the run's corner."""
    nets = [f"v(xdut.{probe_name(net)})" for net in LINES + sorted(clock_nets)]
    out, saves, writes = [], 0, 0
    for line in run_sp.splitlines():
        words = line.split()
        if words[:1] == ["save"]:
            line += " " + " ".join(nets)
            saves += 1
        out.append(line)
        if words[:2] == ["wrdata", settling.TRACE]:
            out.append(f"wrdata {NETS_TRACE} " + " ".join(nets))
            writes += 1
        if words[:1] == [".control"]:
            out += ["op", f"show n.xunit_off.{unit_switch}.nsg13_lv_nmos : l cgdol cgsol cgg > {UNIT_OP}"]
        if words[:1] == [".endc"]:
            out += [f".include {UNIT_NETLIST.resolve()}", "xunit_off unit_out 0 rf 0 ampdac_unit",
                    "Vunit_out unit_out 0 {vdd}"]
    if ".control" not in [line.strip() for line in out] or ".endc" not in [line.strip() for line in out]:
        raise FeedthroughError("the settle deck has no .control block")
    if saves != 1 or writes != 1:
        raise FeedthroughError(f"the settle deck needs one save line and one `wrdata {settling.TRACE}` line, "
                               f"found {saves} and {writes}")
    return "\n".join(out) + "\n"


def unit_switch(text):
    """The unit's switch: the device whose drain is OUT and gate SW."""
    netlist = parasitics.read_netlist(text)
    found = [device.name.lower() for device in netlist.devices if (device.drain, device.gate) == ("OUT", "SW")]
    if len(found) != 1:
        raise FeedthroughError(f"the unit netlist has {len(found)} devices from OUT with gate SW, expected one")
    return found[0]


def probe(run_folder, out, table):
    """Run the probe deck of a settle run's folder in out."""
    run_folder, out = Path(run_folder), Path(out)
    for name in ("run.sp", "cells.spice"):
        if not (run_folder / name).is_file():
            raise FeedthroughError(f"missing {run_folder / name}: give a settle run's folder of signoff")
    clock_nets = {net for clocks, _, _ in table.values() for net in clocks}
    switch = unit_switch(UNIT_NETLIST.read_text())

    out.mkdir(parents=True, exist_ok=True)
    cells = run_folder.joinpath("cells.spice").read_text()
    renamed = probe_name(cells)
    before = set(re.findall(r"\S+", cells))
    clashes = {probe_name(word) for word in before if "[" in word} & before
    if clashes:
        raise FeedthroughError(f"renamed nets clash with existing ones: {', '.join(sorted(clashes)[:3])}")
    (out / "cells.spice").write_text(renamed)
    (out / PROBE_DECK).write_text(probe_deck(run_folder.joinpath("run.sp").read_text(), clock_nets, switch))
    (out / NETS_NAMES).write_text("\n".join(LINES + sorted(clock_nets)) + "\n")
    try:
        init = spice.spiceinit()
    except (kit.KitError, spice.SpiceError) as err:
        raise FeedthroughError(str(err)) from None
    (out / ".spiceinit").write_text(init)
    done = subprocess.run(["ngspice", "-b", PROBE_DECK], cwd=out, capture_output=True, text=True)
    (out / "probe.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if spice.ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise FeedthroughError(f"{out}: ngspice failed: {errors[0] if errors else done.returncode}")


# --- reading the probe ----------------------------------------------------------------

def read_nets(folder):
    """{net: (time, voltage)} of the probe's saved nets."""
    folder = Path(folder)
    for name in (NETS_NAMES, NETS_TRACE):
        if not (folder / name).is_file():
            raise FeedthroughError(f"missing {folder / name}: run the probe first")
    names = (folder / NETS_NAMES).read_text().split()
    try:
        data = np.loadtxt(folder / NETS_TRACE, ndmin=2)
    except ValueError as err:
        raise FeedthroughError(f"{NETS_TRACE}: unparsed: {err}") from None
    if data.shape[1] != 2 * len(names):
        raise FeedthroughError(f"{NETS_TRACE} has {data.shape[1]} columns for {len(names)} nets")
    if not np.all(np.isfinite(data)):
        raise FeedthroughError(f"{NETS_TRACE} holds a value that is not finite")
    missing = [line for line in LINES if line not in names]
    if missing:
        raise FeedthroughError(f"the probe did not save the control line {missing[0]}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def read_unit_op(folder):
    """Overlap capacitance of the off switch to its drain, and its whole gate capacitance, in F."""
    path = Path(folder) / UNIT_OP
    if not path.is_file():
        raise FeedthroughError(f"missing {path}: run the probe first")
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("cgdol", "cgsol", "cgg"):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise FeedthroughError(f"{path}: unparsed {words[0]}: {words[1]!r}") from None
    missing = [key for key in ("cgdol", "cgsol", "cgg") if key not in values]
    if missing:
        raise FeedthroughError(f"{path}: no {missing[0]}")
    return values["cgdol"], values["cgdol"] + values["cgsol"] + values["cgg"]


def deviation(time, wave, at):
    """The largest excursion from the mean of the BEFORE_S before the edge, in AFTER_S after it,
    with its sign."""
    base = settling.mean(time, wave, at - BEFORE_S, at)
    _, values = settling.segment(time, wave, at, at + AFTER_S)
    worst = np.argmax(np.abs(values - base))
    return values[worst] - base, base


def steepest(time, wave, at):
    """The signed slope of largest size from just before the edge to AFTER_S after it."""
    times, values = settling.segment(time, wave, at - SLOPE_FROM_S, at + AFTER_S)
    slopes = np.diff(values) / np.diff(times)
    return slopes[np.argmax(np.abs(slopes))]


# --- hand estimate --------------------------------------------------------------------

def hand_estimate(table, slopes, overlap, gate):
    """Current into OUT in A while every line is low: each clock net of slope s pushes C s into
    a line, whose own and gate capacitance turn it into a slope, which reaches OUT through the
    line's wiring to OUT and the overlap of its off switches. A falling line pulls current from
    the source that holds OUT."""
    total = 0.0
    for line, (clocks, to_out, own) in table.items():
        missing = [net for net in clocks if net not in slopes]
        if missing:
            raise FeedthroughError(f"the probe did not save the clock net {missing[0]}: run it on this netlist")
        push = sum(value * slopes[net] for net, value in clocks.items())
        line_slope = push / (own + units(line) * gate)
        total -= (to_out + units(line) * overlap) * line_slope
    return total


def compare(estimate, simulated):
    ratio = estimate / simulated if simulated != 0 else float("inf")
    return ratio, 1 / LIMIT <= ratio <= LIMIT


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.feedthrough",
                                 description="Coupling of the bank lines to the clock nets, their bumps at the "
                                             "falling clock edge, and the hand estimate of the spike on OUT")
    ap.add_argument("netlist", help="the block's capacitance-only extraction (signoff's netlists/ampdac.spice)")
    ap.add_argument("--run", help="a settle run's folder of signoff: run the probe of its deck first")
    ap.add_argument("--probe", default="build/feedthrough", help="the probe's folder")
    args = ap.parse_args(argv)
    try:
        table = coupling_table(parasitics.read_netlist(Path(args.netlist)))
        if args.run:
            probe(args.run, args.probe, table)
        nets = read_nets(args.probe)
        unsaved = sorted({net for clocks, _, _ in table.values() for net in clocks} - set(nets))
        if unsaved:
            raise FeedthroughError(f"the probe did not save the clock net {unsaved[0]}: run it on this netlist")
        time, current, clk, interp = settling.read_trace(Path(args.probe) / settling.TRACE)
        edges, figures = settling.measure(time, current, clk, interp)
        targets = [row["target_ma"] for row in edges if row["target_ma"] is not None]
        lsb = (max(targets) - min(targets)) * 1e-3 / (settling.CODES - 1)
        overlap, gate = read_unit_op(args.probe)
        idle = settling.idle_edges(time, clk, interp)
        if not idle:
            raise FeedthroughError("the probe holds no falling edge with INTERP low")
    except (FeedthroughError, settling.SettlingError, ValueError, OSError) as err:
        print(f"feedthrough: FAIL: {err}")
        return 1

    # table of the lines
    bumps = {line: max((deviation(*nets[line], at)[0] for at in idle), key=abs) for line in LINES}
    print("| line | units | to clock nets (fF) | to clock nets, sum (fF) | to OUT (fF) | total (fF) | bump (mV) |")
    print("|---|---|---|---|---|---|---|")
    for line, (clocks, to_out, own) in table.items():
        listed = ", ".join(f"{net.removeprefix('xlogic_')} {value * 1e15:.3f}"
                           for net, value in clocks.items() if value >= 0.5e-18) or "-"
        print(f"| {line} | {units(line)} | {listed} | {sum(clocks.values()) * 1e15:.3f} | {to_out * 1e15:.2f} "
              f"| {own * 1e15:.2f} | {bumps[line] * 1e3:+.2f} |")
    print(f"off switch: overlap to OUT {overlap * 1e15:.3f} fF, gate {gate * 1e15:.3f} fF; LSB {lsb * 1e6:.3f} uA")
    print(f"feedthrough_lsb = {figures.get('feedthrough_lsb', float('nan')):.6g}")

    # hand estimate at the edges where every line is low
    print("| falling edge | lines | simulated spike | hand estimate | ratio |")
    print("|---|---|---|---|---|")
    judged = None
    for at in idle:
        low = all(deviation(*nets[line], at)[1] < clk.max() / 2 for line in LINES)
        spike = deviation(time, current, at)[0]
        slopes = {net: steepest(*nets[net], at) for net in nets if net not in LINES}
        estimate = hand_estimate(table, slopes, overlap, gate) if low else None
        ratio = compare(estimate, spike)[0] if low else None
        print(f"| {at * 1e9:.3f} ns | {'all low' if low else 'some high'} | {spike / lsb:+.3f} LSB "
              f"| {'-' if estimate is None else f'{estimate / lsb:+.3f} LSB'} | {'-' if ratio is None else f'{ratio:.2f}'} |")
        if low and (judged is None or abs(spike) > abs(judged[0])):
            judged = (spike, estimate)
    if judged is None:
        print("feedthrough: FAIL: no falling edge with every line low, so no hand estimate")
        return 1
    spike, estimate = judged
    if abs(spike) < SMALLEST_LSB * lsb:
        print(f"feedthrough: the largest spike with every line low is {spike / lsb:+.3f} LSB, under "
              f"{SMALLEST_LSB:g} LSB, so the hand estimate is printed and not compared")
        return 0
    ratio, agree = compare(estimate, spike)
    if not agree:
        print(f"feedthrough: FAIL: the hand estimate is {ratio:.2f} x the simulated spike, outside a factor of {LIMIT:g}")
        return 1
    print(f"feedthrough: pass (the hand estimate is {ratio:.2f} x the simulated spike)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
