"""The prediction test: the fitted law's unit sigma and DNL spread beside Monte Carlo."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from larvix import kit, linearity, montecarlo, pelgrom, sizing, spice, staticplot

FACTOR = 1.5
# Summed units against the sweep: the off switches' leakage is about 3e-4 LSB
SWEEP_TOLERANCE = 1e-3
CARRIES = tuple(16 * k for k in range(1, montecarlo.SEGMENTS + 1))
NAMES = (*montecarlo.ARRAYS, "chosen")


class PredictionError(Exception):
    pass


def curve(currents, groups):
    """Output current of every code 0..255 from the unit currents of one sample."""
    totals = {}
    for current, group in zip(currents, groups):
        totals[group] = totals.get(group, 0.0) + current
    expected = {f"t{s}" for s in range(1, montecarlo.SEGMENTS + 1)} | {f"b{b}" for b in range(montecarlo.BITS)}
    if set(totals) != expected or len(currents) != len(groups):
        raise PredictionError("the samples' unit groups are not the 15 segments and 4 bits")
    out = []
    for code in range(linearity.CODES):
        on = [f"t{s}" for s in range(1, code // 16 + 1)] + [f"b{b}" for b in range(4) if code >> b & 1]
        out.append(sum(totals[group] for group in on))
    return out


def carry_dnl(currents):
    """DNL at the 15 segment carries, where 15 binary units hand over to a segment."""
    _, dnl, _ = linearity.curves(currents)
    return [dnl[code] for code in CARRIES]


def array_figures(data):
    """Unit sigma(I)/I over every unit of every sample, and the spread of the carry DNL."""
    try:
        samples, groups = data["samples_current_a"], data["groups"]
        w, l, _ = data["unit_um"]
        g = float(data["gm_over_id"])
    except (KeyError, TypeError, ValueError) as err:
        raise PredictionError(f"array data lacks {err}") from None
    table = np.asarray(samples, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(groups):
        raise PredictionError(f"array data of shape {table.shape} for {len(groups)} units")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise PredictionError("a unit current is NaN, infinite or not positive")
    carries = [value for row in table for value in carry_dnl(curve(list(row), groups))]
    return {"w_um": float(w), "l_um": float(l), "gm_over_id": g, "samples": table.shape[0],
            "sigma_u": float(table.std(ddof=1) / table.mean()), "dnl_spread": float(np.std(carries, ddof=1))}


def predict(fit, figures):
    """The law's unit sigma and DNL spread at the array's size and gm/ID."""
    sigma_u = sizing.sigma_unit(fit, figures["w_um"], figures["l_um"], figures["gm_over_id"])
    return {"sigma_u": sigma_u, "dnl_spread": sigma_u * math.sqrt(sizing.STEP_VARIANCE)}


def extracted_spread(folder):
    """Carry DNL spread of the sign-off's mismatch samples of the extracted core, or None
    where no whole sign-off run is there."""
    folder = Path(folder)
    if not (folder / "report.json").is_file():
        return None
    _, samples = staticplot.collect(folder / "spec" / "static")
    carries = [value for currents in samples.values() for value in carry_dnl(currents)]
    return float(np.std(carries, ddof=1)), len(samples)


def pairs(fit, arrays, delvto, gm_unit):
    """Every pair of the test: (array, what, predicted, reference). The reference is Monte
    Carlo, or for A the kit's delvto times the same gm/ID."""
    out = [("chosen", "A x gm/ID (mV um /V)", 1e3 * gm_unit * fit.coefficient, 1e3 * gm_unit * delvto)]
    for name, figures in arrays.items():
        guess = predict(fit, figures)
        out.append((name, "unit sigma(I)/I (%)", 100 * guess["sigma_u"], 100 * figures["sigma_u"]))
        out.append((name, "carry DNL spread (LSB)", guess["dnl_spread"], figures["dnl_spread"]))
    return out


def judge(rows):
    """Rows whose two sides are more than FACTOR apart, either way."""
    return [row for row in rows if not 1 / FACTOR <= row[2] / row[3] <= FACTOR]


def table(rows, arrays):
    lines = ["| array | W/L (um) | WL (um2) | gm/ID (1/V) | pair | predicted | reference | ratio |",
             "|---|---|---|---|---|---|---|---|"]
    for name, what, guess, measured in rows:
        figures = arrays[name.split(",")[0]]
        lines.append(f"| {name} | {figures['w_um']:g}/{figures['l_um']:g} | {figures['w_um'] * figures['l_um']:.4g} "
                     f"| {figures['gm_over_id']:.2f} | {what} | {guess:.4g} | {measured:.4g} | {guess / measured:.3f} |")
    return lines


def check(args):
    try:
        fits = pelgrom.fits(pelgrom.read(args.devices), "nmos", montecarlo.grid())
        arrays = {name: array_figures(pelgrom.read(Path(args.arrays) / f"array_{name}.json")) for name in NAMES}
        delvto = kit.mismatch("nmos")["delvto_v_um"]
        rows = pairs(fits["current"], arrays, delvto, arrays["chosen"]["gm_over_id"])
        extracted = extracted_spread(args.signoff) if args.signoff else None
        if extracted:
            guess = predict(fits["current"], arrays["chosen"])["dnl_spread"]
            rows.append((f"chosen, extracted core ({extracted[1]} sign-off samples)", "carry DNL spread (LSB)",
                         guess, extracted[0]))
    except (PredictionError, pelgrom.PelgromError, linearity.LinearityError, kit.KitError, OSError) as err:
        print(f"prediction: FAIL: {err}")
        return 1
    gate = fits["gate"]
    print(f"fit: A_VT {1e3 * gate.coefficient:.3f} mV um from sigma(dVgs), kit delvto {1e3 * delvto:.3f} mV um; "
          f"current fit A {1e3 * fits['current'].coefficient:.3f} mV um")
    print("\n".join(table(rows, arrays)))
    if args.signoff and not extracted:
        print(f"no whole sign-off run in {args.signoff}: the extracted core's samples are not shown")
    misses = judge(rows)
    for name, what, guess, measured in misses:
        print(f"prediction: FAIL: {name}, {what}: predicted {guess:.4g} against {measured:.4g}, "
              f"more than {FACTOR:g} apart")
    if misses:
        return 1
    print(f"pairs: pass: all {len(rows)} within a factor {FACTOR:g}")
    return 0


def compare_sweep(units, groups, sweep):
    """Largest difference between the summed unit currents and the sweep, and the DNL into
    code 128 of each, in LSB."""
    summed = curve(units, groups)
    lsb = (sweep[-1] - sweep[0]) / (len(sweep) - 1)
    worst = max(abs(a - b) for a, b in zip(summed, sweep)) / lsb
    return worst, linearity.curves(summed)[1][128], linearity.curves(sweep)[1][128]


def write_column(path, values, title):
    Path(path).write_text(f"# {title}\n# generated by python -m larvix.prediction sweep --keep\n"
                          + "".join(f"{v:.12e}\n" for v in values))


def sweep(args):
    """The chosen array's first sample: the .op's summed unit currents against a 256-code
    .dc sweep of the same deck and seed."""
    try:
        data = pelgrom.read(Path(args.arrays) / "array_chosen.json")
        seed, units, groups = data["seeds"][0], data["samples_current_a"][0], data["groups"]
        spice.run([montecarlo.sweep_deck(tuple(data["unit_um"]), seed)], args.runs)
        swept = linearity.read_sweep(Path(args.runs) / f"sweep{seed}" / montecarlo.SWEEP_FILE)
        worst, dnl_summed, dnl_swept = compare_sweep(units, groups, swept)
    except (PredictionError, pelgrom.PelgromError, linearity.LinearityError, spice.SpiceError, KeyError) as err:
        print(f"prediction sweep: FAIL: {err}")
        return 1
    print(f"seed {seed}: summed unit currents against the sweep: largest difference {worst:.2e} LSB; "
          f"DNL into code 128 {dnl_summed:.6f} against {dnl_swept:.6f} LSB")
    if args.keep:
        keep = Path(args.keep)
        write_column(keep / "prediction_units_seed1001.txt", units, f"unit currents (A) of the chosen array, seed {seed}")
        write_column(keep / "prediction_sweep_seed1001.txt", swept, f"output current (A) of codes 0..255, seed {seed}")
    if worst > SWEEP_TOLERANCE:
        print(f"prediction sweep: FAIL: more than {SWEEP_TOLERANCE:g} LSB apart")
        return 1
    return 0


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.prediction", description=__doc__)
    sub = ap.add_subparsers(dest="command", required=True)
    one = sub.add_parser("check", help="every pair of the test, within a factor 1.5")
    one.add_argument("--devices", required=True, help="single-device Monte Carlo JSON")
    one.add_argument("--arrays", required=True, help="folder of array_NAME.json")
    one.add_argument("--signoff", help="the sign-off's run folder, for its mismatch samples of the extracted core")
    two = sub.add_parser("sweep", help="the .op sum of one sample against a .dc sweep of it")
    two.add_argument("--arrays", required=True, help="folder of array_chosen.json")
    two.add_argument("--runs", required=True, help="run folder of the sweep")
    two.add_argument("--keep", help="folder to write the sample's units and sweep to, as test data")
    args = ap.parse_args(argv)
    return check(args) if args.command == "check" else sweep(args)


if __name__ == "__main__":
    sys.exit(main())
