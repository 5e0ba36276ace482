"""CI budget: each bench's runs, points and core-minutes, and the logic's flow and sign-off."""
import argparse
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

PLANNED = 80.0    # core-minutes
HARD = 120.0


class BudgetError(Exception):
    pass


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?s?$", re.I)


def spice_number(word):
    """A SPICE value with its scale suffix: 320n is 3.2e-7."""
    found = NUMBER.match(word)
    if not found:
        raise ValueError(word)
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def points_of(deck):
    """Points of a deck's analyses: a .dc sweep counts its steps, an op one, a transient its
    print steps (TSTOP / TSTEP)."""
    text = Path(deck).read_text()
    total = 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == "op":
            total += 1
        elif words[0].lower() == "dc":
            try:
                start, stop, step = (float(w) for w in words[2:5])
            except ValueError:
                raise BudgetError(f"{deck}: unparsed sweep: {line.strip()}") from None
            total += int(round((stop - start) / step)) + 1
        elif words[0].lower() == "tran":
            try:
                step, stop = (spice_number(w) for w in words[1:3])
            except ValueError:
                raise BudgetError(f"{deck}: unparsed transient: {line.strip()}") from None
            if step <= 0 or stop <= 0:
                raise BudgetError(f"{deck}: transient without a positive step and stop: {line.strip()}")
            total += int(round(stop / step))
        elif words[0].lower() in ("ac", "noise", "pz", "sens", "tf"):
            raise BudgetError(f"{deck}: no point count for the analysis '{words[0]}'")
    if total == 0:
        raise BudgetError(f"{deck}: no analysis found")
    return total


def runs(folder):
    """Every bench run under signoff's folder: (context, bench, points, seconds). A run's wall
    time is from its command file, written as ngspice starts, to the last write of its log."""
    found = []
    for command in sorted(Path(folder).rglob("run.log.cmd")):
        run = command.parent
        spec = run.parent.parent
        if spec.name != "spec":
            continue    # a tool's own log, such as a fault's build
        deck, log = run / "run.sp", run / "run.log"
        if not deck.is_file() or not log.is_file():
            raise BudgetError(f"{run}: run without its deck or log")
        context = spec.parent.relative_to(folder).as_posix()
        seconds = log.stat().st_mtime - command.stat().st_mtime
        found.append((context if context != "." else "spec", run.parent.name, points_of(deck), max(seconds, 0.0)))
    if not found:
        raise BudgetError(f"no simulation runs under {folder}: run the sign-off first")
    return found


def spice_runs(folder):
    """Every larvix.spice run under folder: ("montecarlo", its batch, points, seconds). Its deck
    is written as ngspice starts, its log when ngspice ends."""
    found = []
    for deck in sorted(Path(folder).rglob("deck.sp")):
        run = deck.parent
        log = run / "ngspice.log"
        if not log.is_file():
            raise BudgetError(f"{run}: run without its log")
        batch = run.relative_to(folder).parts[0]
        found.append(("montecarlo", batch, points_of(deck), max(log.stat().st_mtime - deck.stat().st_mtime, 0.0)))
    if not found:
        raise BudgetError(f"no simulation runs under {folder}: run `make prediction-data` first")
    return found


ELAPSED = re.compile(r"^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. "
                     r"CPU time: user (\d+(?:\.\d+)?) sys (\d+(?:\.\d+)?)")


def flow_times(folder):
    """Wall and CPU seconds of the flow's steps: the last 'Elapsed time' line of each step's log."""
    logs = sorted(Path(folder).rglob("[0-9]_*.log"))
    if not logs:
        raise BudgetError(f"no step logs of the flow under {folder}: run `make logic` first")
    wall = cpu = 0.0
    for log in logs:
        lines = [line for line in log.read_text(errors="replace").splitlines() if line.startswith("Elapsed time:")]
        if not lines:
            raise BudgetError(f"{log}: no elapsed time: the step did not finish")
        match = ELAPSED.match(lines[-1])
        if not match:
            raise BudgetError(f"{log}: unparsed: {lines[-1]!r}")
        hours, minutes, seconds, user, system = match.groups()
        wall += int(hours or 0) * 3600 + int(minutes) * 60 + float(seconds)
        cpu += float(user) + float(system)
    return len(logs), wall, cpu


def signoff_seconds(report):
    """Wall seconds of a sign-off run: from the marker that signoff writes as it empties the
    run's folder to the last write of its report. The checks' own times do not serve: the
    faults check counts from its own start, after the others."""
    report = Path(report)
    marker = report.with_name(".signoff")
    if not report.is_file():
        raise BudgetError(f"missing {report}: run the sign-off first")
    if not marker.is_file():
        raise BudgetError(f"missing {marker}: not a sign-off run's folder")
    seconds = report.stat().st_mtime - marker.stat().st_mtime
    if seconds <= 0:
        raise BudgetError(f"{report} is not newer than its run's start")
    return seconds


def table(found):
    rows = defaultdict(lambda: [0, 0, 0.0])
    for context, bench, points, seconds in found:
        row = rows[(context, bench)]
        row[0] += 1
        row[1] += points
        row[2] += seconds
    return {key: tuple(value) for key, value in sorted(rows.items())}


def main(argv=None):
    ap = argparse.ArgumentParser(description="Runs, points, wall time and core-minutes of each bench")
    ap.add_argument("folder", nargs="?", default="build/signoff/ampdac")
    ap.add_argument("--montecarlo", help="folder of larvix's own Monte Carlo runs, counted too")
    ap.add_argument("--flow", help="log folder of the logic's flow, counted by its CPU time")
    ap.add_argument("--logic-signoff", help="report.json of the logic's sign-off, counted as wall time x cores")
    ap.add_argument("--dac-signoff", help="report.json of the DAC's sign-off, whose wall time is printed")
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    args = ap.parse_args(argv)
    try:
        found = runs(args.folder)
        if args.montecarlo:
            found += spice_runs(args.montecarlo)
        rows = table(found)
        steps, flow_wall, flow_cpu = flow_times(args.flow) if args.flow else (0, 0.0, 0.0)
        logic_wall = signoff_seconds(args.logic_signoff) if args.logic_signoff else 0.0
        dac_wall = signoff_seconds(args.dac_signoff) if args.dac_signoff else None
    except (BudgetError, OSError) as err:
        print(f"budget: FAIL: {err}")
        return 1

    print("| where | bench | runs | points | wall time of its runs | core-minutes |")
    print("|---|---|---|---|---|---|")
    total = 0.0
    for (context, bench), (count, points, seconds) in rows.items():
        # every run is one ngspice thread, so its wall time is its core time
        print(f"| {context} | {bench} | {count} | {points} | {seconds:.0f} s | {seconds / 60:.1f} |")
        total += seconds / 60
    if args.flow:
        print(f"| logic | flow, {steps} steps | | | {flow_wall:.0f} s in its steps on {args.cores} cores | {flow_cpu / 60:.1f} (CPU) |")
        total += flow_cpu / 60
    if args.logic_signoff:
        held = logic_wall * args.cores / 60
        print(f"| logic | sign-off | | | {logic_wall:.0f} s on {args.cores} cores | {held:.1f} (wall x cores) |")
        total += held
    print(f"total: {total:.1f} core-minutes, planned {PLANNED:g}, at most {HARD:g}")
    if dac_wall is not None:
        print(f"the DAC's sign-off: {dac_wall:.0f} s on {args.cores} cores, {dac_wall * args.cores / 60:.1f} "
              f"core-minutes held, its bench runs above included")
    if total > HARD:
        print(f"budget: FAIL: {total:.1f} core-minutes is over {HARD:g}")
        return 1
    if total > PLANNED:
        print(f"budget: over the plan of {PLANNED:g} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
