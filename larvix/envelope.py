"""The envelope model's table: each bank's current by code, on the extracted core at tt."""
import argparse
import math
import re
import sys
from pathlib import Path

from larvix import kit, linearity, placement, sizing, spice
from larvix.unitcell import RF_BIAS_V

ROOT = Path(__file__).resolve().parents[1]
VERILOGA = ROOT / "designs" / "ampdac" / "veriloga"
TABLE = VERILOGA / "ampdac_envelope_table.vams"
CORE_NETLIST = ROOT / "build" / "pex" / "ampdac_core.spice"
CORNER = "tt"
CODES = linearity.CODES
BANKS = ("a", "b")
SWEEP = "bank_iout.txt"
GENERATOR = "python -m larvix.envelope (make envelope-table)"
# the table against the static bench of a sign-off run, at mid-scale
CHECK_CODE = 128
CHECK_TOLERANCE_LSB = 0.01
ENTRY = re.compile(r"^\s*(\d+): bank_([ab])_ua = (\S+);$")


class EnvelopeError(Exception):
    pass


def core_pins(bank):
    """The core's pins in port order, bank's controls on the decoded code and the other's at 0."""
    controls = [f"b{k}" for k in range(4)] + [f"t{k}" for k in range(1, 16)]
    return ["out", "rf", "0"] + [net if side == bank else "0" for side in BANKS for net in controls]


def corner(limits=sizing.LIMITS):
    """Kit section, vdd and temperature of the specification's typical corner."""
    for name, section, vdd, temp in sizing.corners(limits):
        if name == CORNER:
            return section, vdd, temp
    raise EnvelopeError(f"{limits} has no corner {CORNER}")


def bank_deck(bank, netlist, section, vdd, temp):
    """A .dc sweep of the code 0..255 on one bank's controls, the other bank at 0."""
    lines = [f"* ampdac_core, bank {bank.upper()} swept and the other at 0 (larvix.envelope)",
             f".lib {kit.model_lib()} {section}", ".options seed=1", f".temp {temp:g}", f".param vdd={vdd:g}",
             f".include {Path(netlist).resolve()}",
             "xdut " + " ".join(core_pins(bank)) + " ampdac_core",
             "Vout out 0 {vdd}", f"Vrf rf 0 {RF_BIAS_V}", "Vcode code 0 0"]
    lines += [f"B{net} {net} 0 V = {function}" for net, function in placement.decoder_functions().items()]
    lines += [".options klu", ".options rshunt=1e12", ".control", "save vout#branch", "dc vcode 0 255 1",
              "let iout = -vout#branch", f"wrdata {SWEEP} iout", "let full_scale = iout[255]",
              "print full_scale", ".endc", ".end", ""]
    return spice.Deck(f"bank_{bank}", "\n".join(lines), ("full_scale",))


def split(sweeps):
    """Each bank's table in A: its own sweep less half the current at code 0, which both
    sweeps hold, so that the two tables add up to that current at codes 0 and 0."""
    for bank in BANKS:
        if len(sweeps[bank]) != CODES or not all(math.isfinite(i) for i in sweeps[bank]):
            raise EnvelopeError(f"bank {bank.upper()}: not {CODES} finite currents")
    idle = (sweeps["a"][0] + sweeps["b"][0]) / 2
    return {bank: [current - idle / 2 for current in sweeps[bank]] for bank in BANKS}


def table_text(tables, netlist, section, vdd, temp):
    """The Verilog-A include of both tables, a function a bank, in uA."""
    lines = [f"// Bank currents in uA by code, written by {GENERATOR}; do not edit.",
             f"// ampdac_core as extracted ({Path(netlist).name}) at {section}, {vdd:g} V, {temp:g} C, OUT at vdd,",
             f"// RF at {RF_BIAS_V} V. Each bank was swept with the other at 0, and half the current of",
             "// codes 0 and 0 is taken from each."]
    for bank in BANKS:
        name = f"bank_{bank}_ua"
        lines += ["", f"analog function real {name};", "    input code;", "    integer code;", "    begin",
                  "        case (code)"]
        lines += [f"            {code}: {name} = {1e6 * current:.2f};" for code, current in enumerate(tables[bank])]
        lines += [f"            default: {name} = 0.0;", "        endcase", "    end", "endfunction"]
    return "\n".join(lines) + "\n"


def read_table(path=TABLE):
    """Both tables of a table file, in A; every code of each bank exactly once."""
    path = Path(path)
    if not path.is_file():
        raise EnvelopeError(f"missing {path}: run `make envelope-table`")
    tables = {bank: {} for bank in BANKS}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if ": bank_" not in line or line.strip().startswith("default:"):
            continue
        found = ENTRY.match(line)
        if not found:
            raise EnvelopeError(f"{path.name} line {number}: not a table entry: {line.strip()!r}")
        code, bank, value = int(found.group(1)), found.group(2), found.group(3)
        try:
            current = float(value) * 1e-6
        except ValueError:
            raise EnvelopeError(f"{path.name} line {number}: not a number: {value!r}") from None
        if code >= CODES or code in tables[bank] or not math.isfinite(current):
            raise EnvelopeError(f"{path.name} line {number}: code {code} of bank {bank.upper()} again, "
                                "out of range or not finite")
        tables[bank][code] = current
    for bank in BANKS:
        if len(tables[bank]) != CODES:
            missing = next(code for code in range(CODES) if code not in tables[bank])
            raise EnvelopeError(f"{path.name}: bank {bank.upper()} has no code {missing}")
    return {bank: [tables[bank][code] for code in range(CODES)] for bank in BANKS}


def characterise(netlist, folder, out, limits=sizing.LIMITS):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise EnvelopeError(f"missing {netlist}: run `make layout`")
    section, vdd, temp = corner(limits)
    decks = [bank_deck(bank, netlist, section, vdd, temp) for bank in BANKS]
    spice.run(decks, folder, jobs=min(len(decks), spice.workers()))
    sweeps = {}
    for bank in BANKS:
        try:
            sweeps[bank] = linearity.read_sweep(Path(folder) / f"bank_{bank}" / SWEEP)
        except linearity.LinearityError as err:
            raise EnvelopeError(str(err)) from None
    tables = split(sweeps)
    Path(out).write_text(table_text(tables, netlist, section, vdd, temp))
    return tables


def check(static_run, table=TABLE, code=CHECK_CODE, tolerance=CHECK_TOLERANCE_LSB):
    """The table's current at one code against the static bench's sweep at tt, in the bench's
    LSB: (table, static, difference). Fails past the tolerance."""
    tables = read_table(table)
    try:
        sweep = linearity.read_sweep(Path(static_run) / linearity.SWEEP)
    except linearity.LinearityError as err:
        raise EnvelopeError(str(err)) from None
    lsb = linearity.figures(sweep)["lsb_ua"] * 1e-6
    model = tables["a"][code] + tables["b"][code]
    difference = (model - sweep[code]) / lsb
    if abs(difference) > tolerance:
        raise EnvelopeError(f"code {code}: the table gives {1e3 * model:.5f} mA and the static bench "
                            f"{1e3 * sweep[code]:.5f} mA, {difference:+.4f} LSB apart, past {tolerance} LSB")
    return model, sweep[code], difference


def main(argv=None):
    ap = argparse.ArgumentParser(description="Characterise the extracted core for the envelope model's table")
    ap.add_argument("--netlist", default=str(CORE_NETLIST))
    ap.add_argument("--runs", default="build/envelope")
    ap.add_argument("--out", default=str(TABLE))
    ap.add_argument("--check", metavar="RUN", help="hold the committed table against this static run at tt")
    args = ap.parse_args(argv)
    try:
        if args.check:
            model, static, difference = check(args.check)
            print(f"envelope check: code {CHECK_CODE}, table {1e3 * model:.5f} mA, static bench "
                  f"{1e3 * static:.5f} mA, {difference:+.5f} LSB apart (at most {CHECK_TOLERANCE_LSB})")
            return 0
        tables = characterise(args.netlist, args.runs, args.out)
    except (EnvelopeError, spice.SpiceError, ValueError) as err:
        print(f"envelope: {err}", file=sys.stderr)
        return 1
    full = tables["a"][-1] + tables["b"][-1]
    print(f"wrote {args.out}: full scale {1e3 * full:.4f} mA, code 128 {1e3 * (tables['a'][128] + tables['b'][128]):.4f} mA")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
