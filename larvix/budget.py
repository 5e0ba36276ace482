"""CI budget of the sign-off's simulations: runs, points, wall time and core-minutes a bench."""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

PLANNED = 80.0    # core-minutes
HARD = 120.0


class BudgetError(Exception):
    pass


def points_of(deck):
    """Points of a deck's analyses: a .dc sweep counts its steps, an op one."""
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
        elif words[0].lower() in ("tran", "ac", "noise", "pz", "sens", "tf"):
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
    args = ap.parse_args(argv)
    try:
        found = runs(args.folder)
        if args.montecarlo:
            found += spice_runs(args.montecarlo)
        rows = table(found)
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
    print(f"total: {total:.1f} core-minutes of simulation, planned {PLANNED:g}, at most {HARD:g}")
    if total > HARD:
        print(f"budget: FAIL: {total:.1f} core-minutes is over {HARD:g}")
        return 1
    if total > PLANNED:
        print(f"budget: over the plan of {PLANNED:g} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
