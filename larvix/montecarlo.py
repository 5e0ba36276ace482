"""Mismatch Monte Carlo at the unit's bias: single devices on the fit grid, and unit arrays."""
import argparse
import json
import sys
from pathlib import Path

from larvix import kit, placement, spice, unitcell
from larvix.unitcell import RF_BIAS_V, TEMP_C, VDD_V

# Drain of the unit's current source at tt and 1.08 V (unit bench, 1.0/0.6 um unit)
VDS_V = 0.43
GRID_W_UM = (0.3, 1.0, 3.0, 9.0)
GRID_L_UM = (0.15, 0.5, 1.5)
DEVICE_SEEDS = tuple(range(1, 201))
ARRAY_SEEDS = tuple(range(1001, 1041))
SWEEP_FILE = "sweep.txt"
SEGMENTS = 15
BITS = 4
MATRICES = 2
# Agreement of the constant-current loop with its target current
LOOP_TOLERANCE = 1e-4
# Arrays of the prediction test besides the chosen one, (CS W, CS L, switch W) in um: two of
# nearly equal WL (0.1275 and 0.128 um2) at W/L 0.5 and 5, and one of WL 4.21 um2 at the
# chosen W/L, 33 times the smallest
ARRAYS = {"narrow": (0.25, 0.51, 0.25), "wide": (0.8, 0.16, 0.8), "large": (2.65, 1.59, 2.65)}


class MonteCarloError(Exception):
    pass


def grid():
    return [(w, l) for w in GRID_W_UM for l in GRID_L_UM]


def header(section, seed):
    return unitcell.header(section, seed, title="larvix.montecarlo")


# --- single devices -----------------------------------------------------------------------

def device_names(device, count):
    return ([f"i_{device}{k}" for k in range(count)], [f"v_{device}{k}" for k in range(count)],
            [f"loop_{device}{k}" for k in range(count)], [f"gm_{device}{k}" for k in range(count)])


def device_lines(device, sizes, targets=None):
    """A fixed-gate instance of each size and, given target currents, a second instance held
    at that current by an F-source loop on its gate. nmos sits on VSS, pmos is mirrored to
    negative voltages with source and bulk at 0."""
    sign = 1 if device == "nmos" else -1
    model = f"sg13_lv_{device}"
    lines = [f"Vg_{device} g_{device} 0 {sign * RF_BIAS_V}"]
    for k, (w, l) in enumerate(sizes):
        lines += [f"Vd_{device}{k} d_{device}{k} 0 {sign * VDS_V}",
                  f"Xa_{device}{k} d_{device}{k} g_{device} 0 0 {model} w={w}u l={l}u ng=1 m=1"]
        if targets is not None:
            source = f"0 h_{device}{k}" if device == "nmos" else f"h_{device}{k} 0"
            lines += [f"Ve_{device}{k} e_{device}{k} 0 {sign * VDS_V}",
                      f"Ih_{device}{k} {source} dc {targets[k]:.12e}",
                      f"Fh_{device}{k} h_{device}{k} 0 Ve_{device}{k} -1",
                      f".nodeset v(h_{device}{k})={sign * RF_BIAS_V}",
                      f"Xb_{device}{k} e_{device}{k} h_{device}{k} 0 0 {model} w={w}u l={l}u ng=1 m=1"]
    return lines


def device_lets(device, count, mismatch):
    sign = -1 if device == "nmos" else 1
    currents, gates, loops, gms = device_names(device, count)
    lets = [f"let {currents[k]} = {sign} * i(vd_{device}{k})" for k in range(count)]
    if mismatch:
        lets += [f"let {gates[k]} = {-sign} * v(h_{device}{k})" for k in range(count)]
        lets += [f"let {loops[k]} = {sign} * i(ve_{device}{k})" for k in range(count)]
        return lets, currents + gates + loops
    lets += [f"let {gms[k]} = @n.xa_{device}{k}.nsg13_lv_{device}[gm]" for k in range(count)]
    return lets, currents + gms


def device_decks(sizes, seeds, targets=None):
    """The nominal deck (targets None) or one mismatch deck a seed, nmos and pmos together."""
    if targets is None:
        section, seeds = "mos_tt", seeds[:1]
    else:
        section = "mos_tt_mismatch"
    decks = []
    for seed in seeds:
        lines, lets, names = header(section, seed), [], []
        for device in kit.DEVICES:
            lines += device_lines(device, sizes, None if targets is None else targets[device])
            more, printed = device_lets(device, len(sizes), targets is not None)
            lets += more
            names += printed
        name = "nominal" if targets is None else f"seed{seed}"
        decks.append(spice.Deck(name, "\n".join(lines + unitcell.control(lets, names)), tuple(names)))
    return decks


def run_devices(folder, seeds=DEVICE_SEEDS, jobs=None):
    """Nominal and mismatch runs of every grid size; the data the Pelgrom fit reads."""
    sizes = grid()
    count = len(sizes)
    nominal = spice.run(device_decks(sizes, seeds), folder, jobs)["nominal"]
    out = {"bias": {"vgs_v": RF_BIAS_V, "vds_v": VDS_V, "corner": "mos_tt_mismatch", "temp_c": TEMP_C},
           "seeds": list(seeds), "sizes": [list(size) for size in sizes]}
    targets = {}
    for device in kit.DEVICES:
        currents, _, _, gms = device_names(device, count)
        i0 = [nominal[name] for name in currents]
        if min(i0) <= 0:
            raise MonteCarloError(f"{device}: a nominal current is not positive: {min(i0):g} A")
        targets[device] = i0
        out[device] = {"current_a": i0, "gm_over_id": [nominal[g] / i for g, i in zip(gms, i0)],
                       "samples_current_a": [], "samples_vgs_v": []}
    runs = spice.run(device_decks(sizes, seeds, targets), folder, jobs)
    for seed in seeds:
        figures = runs[f"seed{seed}"]
        for device in kit.DEVICES:
            currents, gates, loops, _ = device_names(device, count)
            for k in range(count):
                held = figures[loops[k]]
                if abs(held / targets[device][k] - 1) > LOOP_TOLERANCE:
                    raise MonteCarloError(f"seed {seed}, {device} {sizes[k]}: the constant-current loop "
                                          f"holds {held:.6g} A, not {targets[device][k]:.6g} A")
            out[device]["samples_current_a"].append([figures[name] for name in currents])
            out[device]["samples_vgs_v"].append([figures[name] for name in gates])
    return out


# --- unit arrays --------------------------------------------------------------------------

def groups():
    """Control net of each active unit of one matrix, T1..T15 then B0..B3, as the matrix map
    counts them; the spare is left out, as its switch is held off."""
    names = [f"T{s}" for s in range(1, SEGMENTS + 1)] + [f"B{b}" for b in range(BITS)]
    return [name.lower() for name in names for _ in range(placement.COUNT[name])]


def array_lines(unit):
    """Both matrices' active units, each drain on its own 0 V source from OUT."""
    w, l, switch_w = unit
    lines = unitcell.subckt("unit", w, l, switch_w) + [f"Vout out 0 {VDD_V}", f"Vrf rf 0 {RF_BIAS_V}"]
    index = 0
    for _ in range(MATRICES):
        for group in groups():
            lines += [f"Vu{index} out o{index} 0", f"Xu{index} o{index} {group} rf 0 unit"]
            index += 1
    return lines, index


def array_deck(unit, seed):
    """One mismatch sample of the array: one .op with every control line at vdd."""
    lines, count = array_lines(unit)
    lines = header("mos_tt_mismatch", seed) + lines
    lines += [f"V{g} {g} 0 {VDD_V}" for g in dict.fromkeys(groups())]
    names = [f"i(vu{k})" for k in range(count)]
    return spice.Deck(f"seed{seed}", "\n".join(lines + unitcell.control([], names)), tuple(names))


def sweep_deck(unit, seed):
    """The same sample as array_deck, its code swept 0..255 through a decoder of B-sources."""
    lines, _ = array_lines(unit)
    lines = header("mos_tt_mismatch", seed) + lines + [f".param vdd={VDD_V}", "Vcode code 0 0"]
    lines += [f"B{net} {net} 0 V = {function}" for net, function in placement.decoder_functions().items()]
    lines += [".control", "save vout#branch", "dc vcode 0 255 1", "let iout = -vout#branch",
              f"wrdata {SWEEP_FILE} iout", "let points = length(iout)", "print points", ".endc", ".end", ""]
    return spice.Deck(f"sweep{seed}", "\n".join(lines), ("points",))


def run_array(unit, folder, seeds=ARRAY_SEEDS, jobs=None):
    """Unit currents of every sample, and the nominal gm/ID of the unit's current source."""
    nominal = unitcell.operating_points([unit], folder, jobs=jobs)[0]
    runs = spice.run([array_deck(unit, seed) for seed in seeds], folder, jobs)
    count = MATRICES * len(groups())
    return {"unit_um": list(unit), "seeds": list(seeds), "vdd_v": VDD_V, "rf_v": RF_BIAS_V,
            "corner": "mos_tt_mismatch", "temp_c": TEMP_C,
            "nominal_current_a": nominal["current_a"], "gm_over_id": nominal["gm_over_id"],
            "groups": groups() * MATRICES,
            "samples_current_a": [[runs[f"seed{seed}"][f"i(vu{k})"] for k in range(count)] for seed in seeds]}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.montecarlo", description=__doc__)
    ap.add_argument("what", choices=("devices", "array"))
    ap.add_argument("name", nargs="?", help=f"the array: {', '.join(ARRAYS)}, or chosen with --unit")
    ap.add_argument("--unit", help="W,L,SWITCH_W of the chosen array's unit in um")
    ap.add_argument("--runs", required=True, help="folder of the run folders")
    ap.add_argument("--out", required=True, help="JSON of the samples")
    ap.add_argument("-j", "--jobs", type=int, help="ngspice processes at a time (default: free cores)")
    args = ap.parse_args(argv)
    try:
        if args.what == "devices":
            data = run_devices(args.runs, jobs=args.jobs)
        else:
            if args.name in ARRAYS and not args.unit:
                unit = ARRAYS[args.name]
            elif args.name == "chosen" and args.unit:
                unit = tuple(float(x) for x in args.unit.split(","))
                if len(unit) != 3:
                    raise MonteCarloError(f"--unit {args.unit}: three sizes W,L,SWITCH_W expected")
            else:
                raise MonteCarloError(f"an array is one of {', '.join(ARRAYS)}, or chosen with --unit W,L,SWITCH_W")
            data = dict(run_array(unit, args.runs, jobs=args.jobs), name=args.name)
    except (MonteCarloError, unitcell.UnitError, spice.SpiceError, kit.KitError, ValueError) as err:
        print(f"montecarlo: {err}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(data) + "\n")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
