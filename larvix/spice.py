"""Batch ngspice: one run folder a deck, one thread a run, fixed seeds, every figure parsed."""
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from larvix import kit

MAX_RUNS = 2000
OSDI = Path("libs.tech", "ngspice", "osdi")
SEED = re.compile(r"^[ \t]*\.options\b[^\n]*\bseed[ \t]*=[ \t]*(\d+)\b", re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^(\S+) = (\S+)$")
ERROR = re.compile(r"^\s*error\b", re.IGNORECASE)


class SpiceError(Exception):
    pass


@dataclass(frozen=True)
class Deck:
    name: str        # run folder under the batch folder
    text: str
    figures: tuple   # names the run must print as "name = number"


def seed_of(text):
    """The deck's `.options seed=N`; a deck without exactly one is refused."""
    seeds = SEED.findall(text)
    if len(seeds) != 1:
        raise SpiceError(f"a deck needs exactly one `.options seed=N` line, found {len(seeds)}: "
                         "`set rndseed` does not reach the kit's mismatch draws")
    return int(seeds[0])


def spiceinit(pdk_root=None):
    """Our own .spiceinit: the kit's OSDI models by absolute path, one thread, 12 digits.
    The kit's own file names them through $PDK, which names another kit on this machine."""
    folder = kit.kit_root(pdk_root=pdk_root) / OSDI
    models = sorted(folder.glob("*.osdi"))
    if not models:
        raise SpiceError(f"no OSDI models in {folder}")
    lines = ["* written by larvix.spice", "set num_threads=1", "set numdgt=12"]
    lines += [f"osdi '{path.resolve()}'" for path in models]
    return "\n".join(lines) + "\n"


def parse(output, figures, where):
    """The values of the named figures in ngspice's output; each must be printed exactly once
    as a finite number."""
    found = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in figures:
            name, raw = match.groups()
            if name in found:
                raise SpiceError(f"{where}: figure {name} printed twice")
            try:
                value = float(raw)
            except ValueError:
                raise SpiceError(f"{where}: figure {name} is not a number: {raw!r}") from None
            if not math.isfinite(value):
                raise SpiceError(f"{where}: figure {name} is not finite: {raw!r}")
            found[name] = value
    missing = [name for name in figures if name not in found]
    if missing:
        raise SpiceError(f"{where}: no figure {missing[0]} in the output"
                         + (f" ({len(missing)} missing)" if len(missing) > 1 else ""))
    return found


def run_one(deck, folder, init):
    """Run one deck in its own folder; its figures, or SpiceError."""
    seed_of(deck.text)
    if not deck.figures:
        raise SpiceError(f"{deck.name}: the deck names no figure to read")
    where = folder / deck.name
    where.mkdir(parents=True, exist_ok=True)
    (where / ".spiceinit").write_text(init)
    (where / "deck.sp").write_text(deck.text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=where, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (where / "ngspice.log").write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if ERROR.match(line)]
    if done.returncode != 0 or errors:
        cause = errors[0] if errors else f"exit status {done.returncode}"
        raise SpiceError(f"{where}: ngspice failed: {cause}")
    return parse(done.stdout, deck.figures, where)


def workers():
    """The cores this process may use."""
    return max(1, len(os.sched_getaffinity(0)))


def run(decks, folder, jobs=None, max_runs=MAX_RUNS):
    """Run every deck, each in folder/NAME, on jobs ngspice processes at a time.
    Returns {name: {figure: value}}; the first failed run fails the batch."""
    decks = list(decks)
    if len(decks) > max_runs:
        raise SpiceError(f"{len(decks)} runs asked for, more than the bound of {max_runs}")
    names = [deck.name for deck in decks]
    if len(set(names)) != len(names):
        raise SpiceError("two decks share a run folder")
    folder = Path(folder)
    init = spiceinit()
    with ThreadPoolExecutor(max_workers=jobs or workers()) as pool:
        results = list(pool.map(lambda deck: run_one(deck, folder, init), decks))
    return dict(zip(names, results))
