"""Command of the ramp bench: the envelope model against the extracted core and block."""
import argparse
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from larvix import envelope, kit, settling, spice
from larvix.blockbench import BOUNDARY_CODES, PART_CODES

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "designs" / "ampdac" / "netlist"
DECK = NETLISTS / "ampdac_ramp_tb.spice"
DC_DECK = NETLISTS / "ampdac_ramp_dc_tb.spice"
OSDI = ROOT / "build" / "veriloga" / "ampdac_envelope.osdi"
CORE_NETLIST = ROOT / "build" / "pex" / "ampdac_core.spice"
STANDARD_CELLS = Path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
PARTS = (0, 1)
TRACE = "ramp_trace.txt"
DC_TRACE = "ramp_dc.txt"
TRACE_COLUMNS = 8
CODES = envelope.CODES
WINDOW_S = settling.WINDOW_S
# the model's window against its own table: a window off its codes is misaligned
MODEL_TOLERANCE_LSB = 0.05
PART_PARAM = re.compile(r"^\.param part=0$", re.M)
HIERARCHY = re.compile(r"v\((xdut)\.([^)]+)\)")


class RampError(Exception):
    pass


# --- decks -------------------------------------------------------------------------------

def body(template):
    """The testbench's own lines of an xschem netlist: not its title, and not the subcircuits
    that xschem expands from the symbols, which the extracted netlists replace."""
    lines = []
    for line in Path(template).read_text().splitlines()[1:]:
        if line.startswith("* expanding") or line.lower().startswith(".subckt") or line.lower() == ".end":
            break
        lines.append(line)
    if not any(line.lower().startswith(".control") for line in lines):
        raise RampError(f"{template} holds no .control block")
    return lines


def flat_ic(line):
    """A register's .ic in the extracted block's flat names: xdut.xlogic.x1.net5 is
    xdut.xlogic_x1_net5."""
    return HIERARCHY.sub(lambda found: f"v({found.group(1)}.{found.group(2).replace('.', '_')})", line)


def ramp_deck(template, header, block, standard_cells, part):
    lines = body(template)
    text = "\n".join(flat_ic(line) if line.startswith(".ic") else line for line in lines)
    if len(PART_PARAM.findall(text)) != 1:
        raise RampError(f"{template} has no single line '.param part=0'")
    text = PART_PARAM.sub(f".param part={part}", text)
    return (f"* ampdac ramp bench, part {part} (larvix.ramp)\n.include {header}\n.include {block}\n"
            f".include {standard_cells}\n{text}\n.end\n")


def dc_deck(template, header, core):
    text = "\n".join(body(template))
    return f"* ampdac ramp bench, static part (larvix.ramp)\n.include {header}\n.include {core}\n{text}\n.end\n"


def spiceinit(osdi):
    osdi = Path(osdi)
    if not osdi.is_file():
        raise RampError(f"missing {osdi}: run `make veriloga`")
    return spice.spiceinit() + f"osdi '{osdi.resolve()}'\n"


def simulate(folder, deck, init, trace):
    """One ngspice run in its own folder, as signoff lays out a run: run.log.cmd as it starts,
    run.sp and run.log. Returns the run's seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    (folder / "run.sp").write_text(deck)
    (folder / "run.log.cmd").write_text(f"cd {folder} && ngspice -b run.sp\n")
    start = clock.monotonic()
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    errors = [line.strip() for line in (done.stdout + done.stderr).splitlines() if spice.ERROR.match(line)]
    if done.returncode != 0 or errors:
        raise RampError(f"{folder}: ngspice failed: {errors[0] if errors else f'exit status {done.returncode}'}")
    if not (folder / trace).is_file():
        raise RampError(f"{folder}: the run wrote no {trace}")
    return clock.monotonic() - start


# --- traces ------------------------------------------------------------------------------

def read_rows(path, columns, min_rows):
    try:
        return settling.read_rows(path, columns, min_rows)
    except settling.SettlingError as err:
        raise RampError(str(err)) from None


def read_dc(path):
    """Core and model current by code, from wrdata's `code icore code imodel`."""
    data = read_rows(path, 4, CODES)
    if len(data) != CODES or np.any(np.abs(data[:, 0] - np.arange(CODES)) > 1e-6):
        raise RampError(f"{Path(path).name}: not the codes 0..{CODES - 1} once each")
    return data[:, 1], data[:, 3]


def read_trace(path):
    """Time, block current, model current, clk and interp of wrdata's
    `t iout t imodel t clk t interp`."""
    data = read_rows(path, TRACE_COLUMNS, settling.MIN_POINTS)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


# --- figures -----------------------------------------------------------------------------

def part_codes(part):
    return BOUNDARY_CODES[part * PART_CODES:(part + 1) * PART_CODES]


def states(codes):
    """(bank A, bank B) from each bank edge to the next, INTERP high and both banks from 0:
    bank B takes code k on a fall and bank A on the next rise."""
    held = [(0, 0), (0, codes[0])]
    for k, code in enumerate(codes):
        held.append((code, code))
        if k + 1 < len(codes):
            held.append((code, codes[k + 1]))
    return held


def windows(time, clk, interp, count):
    """(start, end) of the last WINDOW_S before each of the first count bank edges after the
    first; a trace with fewer misses a code."""
    try:
        edges = [at for at, _, _ in settling.bank_edges(time, clk, interp)]
    except settling.SettlingError as err:
        raise RampError(str(err)) from None
    if len(edges) < count + 1:
        raise RampError(f"the trace holds {len(edges) - 1} code windows, expected {count}: a code is missing")
    return [(end - WINDOW_S, end) for end in edges[1:count + 1]]


def ramp_errors(trace, codes, tables, lsb):
    """One row a window: (end, bank A, bank B, block, model, error in LSB)."""
    time, block, model, clk, interp = trace
    held = states(codes)
    rows = []
    for (start, end), (code_a, code_b) in zip(windows(time, clk, interp, len(held)), held):
        block_mean = settling.mean(time, block, start, end)
        model_mean = settling.mean(time, model, start, end)
        expected = tables["a"][code_a] + tables["b"][code_b]
        if abs(model_mean - expected) > MODEL_TOLERANCE_LSB * lsb:
            raise RampError(f"the window ending {end * 1e9:.3f} ns: the model gives {model_mean * 1e3:.5f} mA, "
                            f"not its table's {expected * 1e3:.5f} mA of codes {code_a} and {code_b}")
        rows.append((end, code_a, code_b, block_mean, model_mean, (model_mean - block_mean) / lsb))
    return rows


def lsb_of(core):
    span = core[-1] - core[0]
    if span <= 0:
        raise RampError("the core's current does not rise from code 0 to 255: is the sense swapped?")
    return span / (CODES - 1)


def worst(candidates):
    """The candidate (error, code, ...) of the largest |error|; the first of equals."""
    if not candidates:
        raise RampError("no code compared")
    best = candidates[0]
    for candidate in candidates[1:]:
        if abs(candidate[0]) > abs(best[0]):
            best = candidate
    return best


def figures(dc, parts, tables):
    """The bench's figures from the static part and the windows of both ramp parts."""
    core, model = dc
    lsb = lsb_of(core)
    dc_worst = worst([((m - c) / lsb, code, "dc") for code, (c, m) in enumerate(zip(core, model))])
    rows = {part: ramp_errors(trace, part_codes(part), tables, lsb) for part, trace in parts.items()}
    ramp_worst = worst([(row[5], row[2], f"part {part}") for part in rows for row in rows[part]])
    overall = worst([dc_worst, ramp_worst])
    full = [row[3] for part in rows for row in rows[part] if row[1] == row[2] == CODES - 1]
    result = {"model_error_lsb": abs(overall[0]), "model_error_code": overall[1],
              "model_error_dc_lsb": abs(dc_worst[0]), "model_error_ramp_lsb": abs(ramp_worst[0]),
              "lsb_ua": lsb * 1e6, "full_scale_ma": core[-1] * 1e3}
    if full:
        result["ramp_full_scale_ma"] = full[0] * 1e3
    return result, rows


# --- command -----------------------------------------------------------------------------

def run(folder, header, block, core, osdi):
    folder = Path(folder)
    init = spiceinit(osdi)
    cells = kit.kit_root() / STANDARD_CELLS
    decks = [(folder / f"part{part}", ramp_deck(DECK, header, block, cells, part), TRACE) for part in PARTS]
    decks.append((folder / "static", dc_deck(DC_DECK, header, core), DC_TRACE))
    # two transients side by side; the short .dc takes the first core that frees
    with ThreadPoolExecutor(max_workers=len(PARTS)) as pool:
        seconds = list(pool.map(lambda job: simulate(job[0], job[1], init, job[2]), decks))
    tables = envelope.read_table()
    dc = read_dc(folder / "static" / DC_TRACE)
    parts = {part: read_trace(folder / f"part{part}" / TRACE) for part in PARTS}
    result, rows = figures(dc, parts, tables)
    return result, rows, dict(zip([job[0].name for job in decks], seconds))


def main(argv=None):
    ap = argparse.ArgumentParser(description="Run the ramp bench in signoff's run folder")
    ap.add_argument("--core", default=str(CORE_NETLIST), help="the core's extracted netlist")
    ap.add_argument("--osdi", default=str(OSDI))
    args = ap.parse_args(argv)
    try:
        names = {name: os.environ.get(f"SIGNOFF_{name}") for name in ("DIR", "HEADER", "NETLIST")}
        missing = [name for name, value in names.items() if not value]
        if missing:
            raise RampError(f"SIGNOFF_{missing[0]} is not set: signoff runs this command")
        result, rows, seconds = run(names["DIR"], names["HEADER"], names["NETLIST"], args.core, args.osdi)
    except (RampError, envelope.EnvelopeError, spice.SpiceError, kit.KitError, OSError) as err:
        print(f"ramp: {err}", file=sys.stderr)
        return 1

    print("* part   end_ns  bank_a bank_b  block_ma  model_ma error_lsb")
    for part, part_rows in rows.items():
        for end, code_a, code_b, block, model, error in part_rows:
            print(f"* {part:4d} {end * 1e9:8.3f} {code_a:7d} {code_b:6d} {block * 1e3:9.5f} {model * 1e3:9.5f} {error:+9.4f}")
    print("* " + ", ".join(f"{name} {value:.0f} s" for name, value in seconds.items()))
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
