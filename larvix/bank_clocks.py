"""Clock arrival at the logic's two banks at each corner and mode, from the routed layout."""
import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

MODES = ("interp", "zoh")
CORNERS = ("slow_1p08V_125C", "typ_1p20V_25C", "fast_1p32V_m40C")
GROUPS = ("code", "bank_a", "bank_b")
SKEW_LIMIT_NS = 0.3      # bank-to-bank skew budget of the image row
AGREE_NS = 0.005         # our mean arrival against signoff's
LATENCY_RANGE_NS = (0.0, 5.0)
SCRIPT = Path(__file__).resolve().parents[1] / "designs/ampdac/flow/bank_clocks.tcl"
LIBERTY = "{flow}/platforms/ihp-sg13g2/lib/sg13g2_stdcell_{corner}.lib"


class BankClockError(Exception):
    pass


def parse(text, mode):
    """Latency of each register's active edge, midway between early and late, by group.
    Bank B's edge is the clock's fall in the interp mode."""
    fall, groups, ended = None, {name: [] for name in GROUPS}, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("period", "fall", "register", "end"):
            continue
        try:
            if words[0] == "fall" and len(words) == 2:
                fall = float(words[1])
                continue
            if words[0] == "period" and len(words) == 2:
                float(words[1])
                continue
            if words[0] == "end" and len(words) == 1:
                ended = True
                continue
            if words[0] == "register" and len(words) == 4:
                pin, late, early = words[1], float(words[2]), float(words[3])
            else:
                raise ValueError
        except ValueError:
            raise BankClockError(f"line {number}: unparsed: {line.strip()!r}") from None
        group = next((g for g in GROUPS if pin.startswith(g + "[")), None)
        if group is None:
            raise BankClockError(f"line {number}: register {pin} belongs to no bank")
        if fall is None:
            raise BankClockError(f"line {number}: register before the clock's fall time")
        edge = fall if group == "bank_b" and mode == "interp" else 0.0
        latency = (late + early) / 2 - edge
        if not LATENCY_RANGE_NS[0] <= latency <= LATENCY_RANGE_NS[1]:
            raise BankClockError(f"{pin}: latency {latency:.3f} ns lies outside "
                                 f"{LATENCY_RANGE_NS[0]:g} to {LATENCY_RANGE_NS[1]:g} ns: wrong edge?")
        groups[group].append(latency)
    if not ended:
        raise BankClockError("the report has no end line: the timer stopped early")
    if counts := {g: len(v) for g, v in groups.items() if len(v) != (8 if g == "code" else 19)}:
        raise BankClockError(f"expected 8 code and 19 bank registers, found {counts}")
    return groups


def summary(groups):
    """Mean latency of each bank, bank B minus bank A, and the mean over every register."""
    mean = {g: sum(v) / len(v) for g, v in groups.items()}
    every = [t for v in groups.values() for t in v]
    return {"bank_a": mean["bank_a"], "bank_b": mean["bank_b"], "skew": mean["bank_b"] - mean["bank_a"],
            "mean": sum(every) / len(every)}


def signoff_mean(report, mode, corner):
    try:
        figures = json.loads(Path(report).read_text())["figures"]
        return float(figures[f"clock_arrival_clock_{mode}_{corner}_ns"])
    except FileNotFoundError:
        raise BankClockError(f"missing {report}: run the logic's sign-off first") from None
    except (KeyError, TypeError, ValueError) as err:
        raise BankClockError(f"{report}: no mean clock arrival for {mode} at {corner}: {err}") from None


def judge(row, reference):
    """Problems of one mode and corner: the skew budget, and agreement with signoff's mean."""
    problems = []
    if abs(row["skew"]) > SKEW_LIMIT_NS:
        problems.append(f"bank skew {row['skew'] * 1e3:.1f} ps is over {SKEW_LIMIT_NS * 1e3:g} ps")
    if abs(row["mean"] - reference) > AGREE_NS:
        problems.append(f"mean arrival {row['mean']:.4f} ns against signoff's {reference:.4f} ns")
    return problems


def measure(signoff_dir, mode, corner, flow_home):
    env = dict(os.environ, SIGNOFF_MODE=mode,
               LOGIC_ODB=str(Path(signoff_dir) / "layout/final.odb"),
               LOGIC_SPEF=str(Path(signoff_dir) / f"parasitics/{corner}.spef"),
               LOGIC_LIB=LIBERTY.format(flow=flow_home, corner=corner),
               LOGIC_SDC=str(Path(__file__).resolve().parents[1] / "designs/ampdac/flow/ampdac_logic.sdc"))
    for name in ("LOGIC_ODB", "LOGIC_SPEF", "LOGIC_LIB"):
        if not Path(env[name]).is_file():
            raise BankClockError(f"missing {env[name]}")
    try:
        done = subprocess.run(["openroad", "-no_splash", "-no_init", "-threads", "1", "-exit", str(SCRIPT)],
                              env=env, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as err:
        raise BankClockError(f"openroad: {err}") from None
    if done.returncode != 0:
        raise BankClockError(f"openroad stopped ({done.returncode}): {(done.stdout + done.stderr)[-400:]}")
    return parse(done.stdout, mode)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Clock arrival at the logic's banks beside signoff's mean")
    ap.add_argument("--signoff", default="build/signoff/ampdac_logic", help="signoff's folder of the logic")
    ap.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    args = ap.parse_args(argv)
    report = Path(args.signoff) / "report.json"
    print("| mode | corner | bank A | bank B | B - A | mean | signoff's mean |")
    print("|---|---|---|---|---|---|---|")
    failed = []
    try:
        for mode in MODES:
            for corner in CORNERS:
                row = summary(measure(args.signoff, mode, corner, args.flow_home))
                reference = signoff_mean(report, mode, corner)
                print(f"| {mode} | {corner} | {row['bank_a']:.4f} ns | {row['bank_b']:.4f} ns "
                      f"| {row['skew'] * 1e3:+.1f} ps | {row['mean']:.4f} ns | {reference:.4f} ns |")
                failed += [f"{mode} {corner}: {p}" for p in judge(row, reference)]
    except BankClockError as err:
        print(f"bank clocks: FAIL: {err}")
        return 1
    for problem in failed:
        print(f"bank clocks: FAIL: {problem}")
    if failed:
        return 1
    print(f"bank clocks: pass (skew within {SKEW_LIMIT_NS * 1e3:g} ps, means within {AGREE_NS * 1e3:g} ps of signoff's)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
