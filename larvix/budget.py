"""CI budget: each bench's runs, points and core-minutes, and the logic's flow and sign-off."""
import argparse
import os
import re
import sys
import time
from collections import defaultdict, namedtuple
from pathlib import Path

PLANNED = 80.0       # core-minutes, planned on two cores
WALL_LIMIT = 60.0    # minutes of CI's wall time
SHOWN_CORES = (2, 8)

# The phase of a run is its signoff context, or montecarlo/ and its batch.
Run = namedtuple("Run", "context bench points seconds phase start end")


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
    """Every bench run under signoff's folder as a Run. A run's wall time is from its command
    file, written as ngspice starts, to the last write of its log. A bench whose command runs
    its own decks (larvix.ramp) lays each out as a run in a folder of the command's run."""
    found = []
    for command in sorted(Path(folder).rglob("run.log.cmd")):
        run = command.parent
        spec, bench = run.parent.parent, run.parent.name
        if spec.name != "spec" and (run.parent / "command.log.cmd").is_file() and spec.parent.name == "spec":
            spec, bench = spec.parent, spec.name
        if spec.name != "spec":
            continue    # a tool's own log, such as a fault's build
        deck, log = run / "run.sp", run / "run.log"
        if not deck.is_file() or not log.is_file():
            raise BudgetError(f"{run}: run without its deck or log")
        context = spec.parent.relative_to(folder).as_posix()
        context = context if context != "." else "spec"
        start = command.stat().st_mtime
        end = max(log.stat().st_mtime, start)
        found.append(Run(context, bench, points_of(deck), end - start, context, start, end))
    if not found:
        raise BudgetError(f"no simulation runs under {folder}: run the sign-off first")
    return found


def spice_runs(folder):
    """Every larvix.spice run under folder as a Run of the context "montecarlo", its batch as
    the bench. Its deck is written as ngspice starts, its log when ngspice ends."""
    found = []
    for deck in sorted(Path(folder).rglob("deck.sp")):
        run = deck.parent
        log = run / "ngspice.log"
        if not log.is_file():
            raise BudgetError(f"{run}: run without its log")
        batch = run.relative_to(folder).parts[0]
        start = deck.stat().st_mtime
        end = max(log.stat().st_mtime, start)
        found.append(Run("montecarlo", batch, points_of(deck), end - start, f"montecarlo/{batch}", start, end))
    if not found:
        raise BudgetError(f"no simulation runs under {folder}: run `make prediction-data` first")
    return found


def cace_runs(folder):
    """Every ngspice run of a CACE run under folder as a Run of the context "cace", its
    parameter as the bench. CACE writes the deck before ngspice starts and ngspice's output
    when it ends."""
    found = []
    for output in sorted(Path(folder).glob("RUN_*/parameters/*/run_*/ngspice_stdout.out")):
        run = output.parent
        decks = list(run.glob("*.spice"))
        if len(decks) != 1:
            raise BudgetError(f"{run}: {len(decks)} decks, expected one")
        parameter = run.parent.name
        start = decks[0].stat().st_mtime
        end = max(output.stat().st_mtime, start)
        found.append(Run("cace", parameter, points_of(decks[0]), end - start, "cace", start, end))
    if not found:
        raise BudgetError(f"no CACE runs under {folder}: run `make cace-check` first")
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
    for context, bench, points, seconds, *_ in found:
        row = rows[(context, bench)]
        row[0] += 1
        row[1] += points
        row[2] += seconds
    return {key: tuple(value) for key, value in sorted(rows.items())}


class Phase:
    """Runs that a queue ran side by side: their span, core time and longest run, in seconds, and
    the most runs that were under way at once."""

    def __init__(self, name, members):
        self.name = name
        self.members = list(members)
        self.start = min(run.start for run in self.members)
        self.end = max(run.end for run in self.members)
        self.span = self.end - self.start
        self.seconds = sum(run.seconds for run in self.members)
        self.longest = max(run.seconds for run in self.members)
        events = sorted([(run.start, 1) for run in self.members] + [(run.end, -1) for run in self.members])
        under_way = self.width = 0
        for _, step in events:
            under_way += step
            self.width = max(self.width, under_way)

    def projected(self, cores, own=None):
        """Seconds on cores, with the runs taken in their order of start, each by the first core
        that is free. A queue that ran its runs in the order of the rows leaves cores idle at its
        tail, which core time over the cores does not see. A phase that never had as many runs
        under way as the own cores holds its own limit (a fault's sign-off runs two at a time)."""
        lanes = cores if own is None or self.width >= own else min(cores, self.width)
        free = [0.0] * lanes
        for run in sorted(self.members, key=lambda run: (run.start, run.bench)):
            first = free.index(min(free))
            free[first] += run.seconds
        return max(free)


def phases(found):
    """The runs' phases in order of start. Phases that overlap in time share the cores (signoff
    plants its faults side by side), so they are joined into one."""
    groups = defaultdict(list)
    for run in found:
        groups[run.phase].append(run)
    ordered = sorted((Phase(name, members) for name, members in groups.items()), key=lambda phase: (phase.start, phase.name))
    joined = []
    for phase in ordered:
        if joined and phase.start < joined[-1].end:
            last = joined.pop()
            joined.append(Phase(f"{last.name} + {phase.name}", last.members + phase.members))
        else:
            joined.append(phase)
    return joined


STAMP = re.compile(r"[0-9]+")


def start_of(stamp, now):
    """The run's start in seconds since the epoch, as `date +%s` wrote it into the stamp."""
    stamp = Path(stamp)
    if not stamp.is_file():
        raise BudgetError(f"missing start stamp {stamp}: no wall time to project from")
    text = stamp.read_text().strip()
    if not STAMP.fullmatch(text):
        raise BudgetError(f"{stamp}: not a start time in whole seconds (date +%s): {text[:40]!r}")
    start = int(text)
    if start > now:
        raise BudgetError(f"{stamp}: the start time {start} is {start - now:.0f} s in the future")
    return start


def serial_part(found_phases, start, now):
    """Seconds of the run outside its phases: the wall time since the start stamp less the spans
    of the phases that ran in it. A phase that ended before the stamp (Monte Carlo data that make
    found up to date) takes nothing from this run's wall time."""
    for phase in found_phases:
        if phase.end > now:
            raise BudgetError(f"phase {phase.name} ends {phase.end - now:.0f} s after now: its files' times are wrong")
        groups = defaultdict(list)
        for run in phase.members:
            groups[run.phase].append(run)
        for name, members in groups.items():
            if min(run.start for run in members) < start < max(run.end for run in members):
                raise BudgetError(f"phase {name} holds runs from before the start stamp and after it: "
                                  f"remove its old run folders")
    spans = sum(phase.span for phase in found_phases if phase.start >= start)
    serial = now - start - spans
    if serial < 0:
        raise BudgetError(f"the phases' spans add up to {spans / 60:.1f} minutes, more than the "
                          f"{(now - start) / 60:.1f} minutes since the start stamp")
    return serial


def projected(found_phases, serial, cores, own=None):
    """Projected wall seconds on cores: the serial part, then each phase in turn."""
    return serial + sum(phase.projected(cores, own) for phase in found_phases)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Runs, points, wall time and core-minutes of each bench")
    ap.add_argument("folder", nargs="?", default="build/signoff/ampdac")
    ap.add_argument("--montecarlo", help="folder of larvix's own Monte Carlo runs, counted too")
    ap.add_argument("--cace", help="folder of CACE's runs beside the plain deck, counted too")
    ap.add_argument("--flow", help="log folder of the logic's flow, counted by its CPU time")
    ap.add_argument("--logic-signoff", help="report.json of the logic's sign-off, counted as wall time x cores")
    ap.add_argument("--dac-signoff", help="report.json of the DAC's sign-off, whose wall time is printed")
    ap.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    ap.add_argument("--start", help="stamp of the run's start (date +%%s), for the projected wall time")
    args = ap.parse_args(argv)
    now = time.time()
    try:
        if args.cores < 1:
            raise BudgetError(f"--cores {args.cores}: at least one core is needed")
        found = runs(args.folder)
        if args.montecarlo:
            found += spice_runs(args.montecarlo)
        if args.cace:
            found += cace_runs(args.cace)
        rows = table(found)
        steps, flow_wall, flow_cpu = flow_times(args.flow) if args.flow else (0, 0.0, 0.0)
        logic_wall = signoff_seconds(args.logic_signoff) if args.logic_signoff else 0.0
        dac_wall = signoff_seconds(args.dac_signoff) if args.dac_signoff else None
        found_phases = phases(found)
        if args.start is not None:
            start = start_of(args.start, now)
            serial = serial_part(found_phases, start, now)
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
    # no more core time than 60 minutes on each core
    hard = WALL_LIMIT * args.cores
    print(f"total: {total:.1f} core-minutes, planned {PLANNED:g} on two cores, at most {hard:g} "
          f"({WALL_LIMIT:g} minutes on each of {args.cores} cores)")
    if dac_wall is not None:
        print(f"the DAC's sign-off: {dac_wall:.0f} s on {args.cores} cores, {dac_wall * args.cores / 60:.1f} "
              f"core-minutes held, its bench runs above included")

    # phases and projected wall time
    print()
    print(f"| phase | runs | core-minutes | span | longest run | most at once | projected on {args.cores} cores |")
    print("|---|---|---|---|---|---|---|")
    for phase in found_phases:
        before = ", before the start stamp" if args.start is not None and phase.end <= start else ""
        print(f"| {phase.name}{before} | {len(phase.members)} | {phase.seconds / 60:.1f} | {phase.span:.0f} s "
              f"| {phase.longest:.0f} s | {phase.width} | {phase.projected(args.cores, args.cores):.0f} s |")
    longest = max(found, key=lambda run: run.seconds)
    print(f"longest single run: {longest.seconds / 60:.1f} min ({longest.bench} in {longest.context})")
    print(f"nproc: {args.cores}")
    failed = False
    if args.start is None:
        print("projected wall time: none made, no --start stamp given")
    else:
        print(f"serial part: {serial / 60:.1f} min of the {(now - start) / 60:.1f} min since {args.start}")
        if any(phase.end <= start for phase in found_phases):
            print("the projection counts the phases before the start stamp as if they ran again")
        shown = list(SHOWN_CORES) + ([args.cores] if args.cores not in SHOWN_CORES else [])
        print("projected wall time: " + ", ".join(f"{projected(found_phases, serial, cores, args.cores) / 60:.1f} min on {cores} cores"
                                                 for cores in shown) + f", at most {WALL_LIMIT:g}")
        own = projected(found_phases, serial, args.cores, args.cores) / 60
        if own > WALL_LIMIT:
            print(f"budget: FAIL: the projected wall time on {args.cores} cores, {own:.1f} minutes, is over {WALL_LIMIT:g}")
            failed = True

    if total > hard:
        print(f"budget: FAIL: {total:.1f} core-minutes is over {hard:g}")
        return 1
    if total > PLANNED:
        print(f"budget: over the plan of {PLANNED:g} core-minutes")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
