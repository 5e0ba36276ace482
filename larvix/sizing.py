"""Unit size of the amplitude DAC from the fitted Pelgrom law, against the specification's rows."""
import argparse
import json
import math
import sys
import tempfile
import tomllib
from pathlib import Path

from larvix import kit, montecarlo, pelgrom, spice, unitcell

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "ampdac.limits.toml"
PROJECT_ROWS = ROOT / "signoff" / "ampdac.toml"
SIZING_JSON = ROOT / "designs" / "ampdac" / "sizing.json"
DEVICES_JSON = ROOT / "build" / "montecarlo" / "devices.json"

# The current source keeps the 1.0/0.6 um aspect ratio, so the unit current, its headroom
# and the VSS and OUT budgets stay where the matrix was drawn; only its area grows.
ASPECT_UM = (1.0, 0.6)
SCALES = tuple(round(0.80 + 0.05 * k, 2) for k in range(25))
DNL_SIGMAS = 4.0
MONO_SIGMAS = 6.0
INL_SIGMAS = 3.0
# Worst DNL step: 15 binary units off and a 16-unit segment on in both matrices, in LSB of two units
STEP_VARIANCE = 31 / 2
ACTIVE_UNITS = 510
# Endpoint INL sigma at mid code, in LSB per sigma_u
INL_SPREAD = math.sqrt(255 * 255 / ACTIVE_UNITS) / 2
# Top of the shared VSS resistance budget (design review DR1)
VSS_BUDGET_OHM = 0.040
# Core area over its 648 unit frames of 3.30 x 3.00 um, as drawn at commit 7fb2dab (10729 um2)
FRAME_UM = (3.30, 3.00)
CORE_OVERHEAD = 10729 / (648 * 3.30 * 3.00)
FRAMES = 648
# Fitted law against the kit's closed form at the same size and gm/ID
KIT_FACTOR = 1.5
KEYS = ("delvto_v_um", "factuo_um", "dw_m", "dl_m")


class SizingError(Exception):
    pass


def read_unit(path=SIZING_JSON):
    """CS and switch (W, L) in um from the sizing file that `make size` writes; the one
    reader of that file. A missing or garbled file is an error."""
    try:
        data = json.loads(Path(path).read_text())
        return (float(data["cs"]["w_um"]), float(data["cs"]["l_um"]),
                float(data["sw"]["w_um"]), float(data["sw"]["l_um"]))
    except FileNotFoundError:
        raise ValueError(f"missing sizing file {path}: run `make size`") from None
    except (KeyError, TypeError, ValueError) as err:
        raise ValueError(f"unreadable sizing file {path}: {err}") from None


def _spec(path):
    try:
        with open(path, "rb") as fh:
            return tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ValueError(f"cannot read the specification {path}: {err}") from None


def spec_bound(row, bound, path=LIMITS):
    """The `min` or `max` of one [[spec]] row."""
    for spec in _spec(path).get("spec", []):
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise ValueError(f"{path}: no [[spec]] row {row} with a {bound}")


def spec_max(row, path=LIMITS):
    return spec_bound(row, "max", path)


def corners(path=LIMITS):
    """(name, kit section, vdd, temp) of every [[corner]] of the specification."""
    found = [(c["name"], f"mos_{c['process']}", float(c["vdd"]), float(c["temp"]))
             for c in _spec(path).get("corner", [])]
    if not found:
        raise ValueError(f"{path}: no [[corner]]")
    return found


DNL_LIMIT_LSB = spec_max("dnl")


def _check(params, gm_over_id, l_um):
    for name, value in (("gm_over_id", gm_over_id), ("l_um", l_um)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a finite number > 0, not {value!r}")
    for key in KEYS:
        if key not in params:
            raise ValueError(f"mismatch parameter {key} is missing")
        value = params[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ValueError(f"mismatch parameter {key} must be a finite number >= 0, not {value!r}")


def terms(params, w_um, l_um, gm_over_id):
    """The kit's four variance terms of sigma_u^2 (relative current, squared): the closed
    form that the fitted law is checked against."""
    _check(params, gm_over_id, l_um)
    wl = w_um * l_um
    return ((gm_over_id * params["delvto_v_um"]) ** 2 / wl,
            params["factuo_um"] ** 2 / wl,
            (params["dw_m"] / (w_um * 1e-6)) ** 2,
            (params["dl_m"] / (l_um * 1e-6)) ** 2)


def kit_sigma(params, w_um, l_um, gm_over_id):
    """sigma(I)/I of one unit by the kit's closed form."""
    return math.sqrt(sum(terms(params, w_um, l_um, gm_over_id)))


def sigma_unit(fit, w_um, l_um, gm_over_id):
    """sigma(I)/I of one unit by the fitted law: gm/ID times the gate-referred sigma."""
    return float(gm_over_id * pelgrom.law(fit.params, w_um, l_um))


def candidate(scale):
    return (round(ASPECT_UM[0] * scale, 3), round(ASPECT_UM[1] * scale, 3))


def frame(w_um, l_um):
    """Hand estimate of a unit's frame (x, y) in um: it grows with L in x and with W in y."""
    return FRAME_UM[0] + (l_um - ASPECT_UM[1]), FRAME_UM[1] + (w_um - ASPECT_UM[0])


def core_area(w_um, l_um):
    x, y = frame(w_um, l_um)
    return FRAMES * x * y * CORE_OVERHEAD


def limits():
    """The bounds that the size must meet, from the specification and the project's rows."""
    return {"dnl": spec_max("dnl"), "inl": spec_max("inl"), "area": spec_max("area"),
            "monotonic": spec_bound("monotonic", "min"),
            "margin": spec_bound("unit_cs_margin_1v08", "min", PROJECT_ROWS),
            "switch_margin": spec_bound("unit_sw_margin_1v08", "min", PROJECT_ROWS),
            "unit_current": spec_bound("unit_current", "max", PROJECT_ROWS) * 1e-6}


def judge(point, bounds):
    """Each row's figure of one candidate, and the rows it misses."""
    sigma_dnl = point["sigma_u"] * math.sqrt(STEP_VARIANCE)
    figures = {
        "dnl_sigmas": bounds["dnl"] / sigma_dnl,
        "monotonic_sigmas": (1 + bounds["monotonic"]) / sigma_dnl,
        "inl_lsb": INL_SIGMAS * INL_SPREAD * point["sigma_u"] + point["ir_inl_lsb"],
    }
    misses = []
    if figures["dnl_sigmas"] < DNL_SIGMAS:
        misses.append(f"DNL at {figures['dnl_sigmas']:.2f} sigma")
    if figures["monotonic_sigmas"] < MONO_SIGMAS:
        misses.append(f"monotonicity at {figures['monotonic_sigmas']:.2f} sigma")
    if figures["inl_lsb"] > bounds["inl"]:
        misses.append(f"INL {figures['inl_lsb']:.3f} LSB at 3 sigma")
    if point["margin_v"] < bounds["margin"] or point["switch_margin_v"] < bounds["switch_margin"]:
        misses.append(f"headroom {min(point['margin_v'], point['switch_margin_v']):.3f} V")
    if point["max_current_a"] > bounds["unit_current"]:
        misses.append(f"unit current {1e6 * point['max_current_a']:.2f} uA")
    if point["area_um2"] > bounds["area"]:
        misses.append(f"core area {point['area_um2']:.0f} um2")
    return figures, misses


def characterise(units, folder, jobs=None):
    """Operating points of the candidate units: tt at 1.08 V for gm/ID, every corner at 1.08 V
    for headroom, every corner at its own supply for the unit current and the IR term."""
    runs = {}
    for name, section, vdd, temp in corners():
        for supply in sorted({vdd, unitcell.VDD_V}):
            where = Path(folder) / f"{name}_{supply:g}V"
            runs[name, supply] = unitcell.operating_points(units, where, section, supply, temp, jobs)
    return runs


def evaluate(fit, params, scales=SCALES, folder=None, jobs=None):
    """Every candidate's figures, smallest first."""
    units = [(*candidate(s), candidate(s)[0]) for s in scales]
    with tempfile.TemporaryDirectory(prefix="larvix-sizing-") as scratch:
        runs = characterise(units, folder or scratch, jobs)
    typical = next(name for name, section, _, _ in corners() if section == "mos_tt")
    ff, ff_vdd = next((name, vdd) for name, section, vdd, _ in corners() if section == "mos_ff")
    points = []
    for k, scale in enumerate(scales):
        w, l, _ = units[k]
        g = runs[typical, unitcell.VDD_V][k]["gm_over_id"]
        at_108 = [runs[key][k] for key in runs if key[1] == unitcell.VDD_V]
        own = [runs[name, vdd][k] for name, _, vdd, _ in corners()]
        full = runs[ff, ff_vdd][k]
        point = {"scale": scale, "w_um": w, "l_um": l, "gm_over_id": g,
                 "sigma_u": sigma_unit(fit, w, l, g), "sigma_u_kit": kit_sigma(params, w, l, g),
                 "margin_v": min(p["cs_margin_v"] for p in at_108),
                 "switch_margin_v": min(p["sw_margin_v"] for p in at_108),
                 "max_current_a": max(p["current_a"] for p in own),
                 "current_a": runs[typical, unitcell.VDD_V][k]["current_a"],
                 # endpoint INL of a shared VSS resistance: 63.75 x gm/ID x I_FS x R (DR1)
                 "ir_inl_lsb": 63.75 * full["gm_over_id"] * ACTIVE_UNITS * full["current_a"] * VSS_BUDGET_OHM,
                 "area_um2": core_area(w, l)}
        points.append(point)
    return points


def choose(points, bounds):
    """The smallest candidate that meets every row; its figures."""
    for point in points:
        figures, misses = judge(point, bounds)
        if not misses:
            return dict(point, **figures)
    last = judge(points[-1], bounds)[1]
    raise SizingError(f"no candidate up to W {points[-1]['w_um']} um meets the rows: {', '.join(last)}")


def arithmetic(fit, chosen, below):
    """The printed arithmetic of the choice, one line a step."""
    w, l, g = chosen["w_um"], chosen["l_um"], chosen["gm_over_id"]
    a, s_w, s_l = (1e3 * p for p in fit.params)
    target = DNL_LIMIT_LSB / (DNL_SIGMAS * math.sqrt(STEP_VARIANCE))
    lines = [
        "larvix.sizing: unit size from the fitted Pelgrom law",
        f"fit of sigma(dI/I) over gm/ID: A {a:.4g} mV um, s_W {s_w:.4g} mV um, s_L {s_l:.4g} mV um",
        f"worst DNL step: sigma = sigma_u x sqrt(31/2); DNL at {DNL_SIGMAS:g} sigma needs sigma_u <= "
        f"{100 * target:.3f} %",
        f"current source at W/L = {ASPECT_UM[0]:g}/{ASPECT_UM[1]:g} x scale, scales {SCALES[0]} to {SCALES[-1]}",
    ]
    if below:
        lines.append(f"scale {below['scale']}: W {below['w_um']:g} L {below['l_um']:g} um, gm/ID "
                     f"{below['gm_over_id']:.3f} /V, sigma_u {100 * below['sigma_u']:.3f} % (misses "
                     f"{', '.join(below['misses'])})")
    lines += [
        f"scale {chosen['scale']}: W {w:g} L {l:g} um (WL {w * l:.4g} um2), gm/ID {g:.3f} /V at tt, "
        f"{unitcell.VDD_V} V",
        f"  sigma_u = {g:.3f} x sqrt(({a:.4g})^2 / {w * l:.4g} + ({s_w:.4g} / {w:g})^2 + ({s_l:.4g} / {l:g})^2)"
        f" mV = {100 * chosen['sigma_u']:.3f} %",
        f"  kit closed form at the same gm/ID: {100 * chosen['sigma_u_kit']:.3f} % "
        f"(fit over kit {chosen['sigma_u'] / chosen['sigma_u_kit']:.3f})",
        f"  DNL: {DNL_LIMIT_LSB} / ({100 * chosen['sigma_u']:.3f} % x {math.sqrt(STEP_VARIANCE):.4f}) = "
        f"{chosen['dnl_sigmas']:.2f} sigma (at least {DNL_SIGMAS:g})",
        f"  monotonic: {chosen['monotonic_sigmas']:.2f} sigma (at least {MONO_SIGMAS:g})",
        f"  INL: {INL_SIGMAS:g} x {INL_SPREAD:.3f} x sigma_u + IR {chosen['ir_inl_lsb']:.3f} LSB "
        f"(at {1e3 * VSS_BUDGET_OHM:g} mOhm) = {chosen['inl_lsb']:.3f} LSB",
        f"  headroom at {unitcell.VDD_V} V, every corner: CS {chosen['margin_v']:.3f} V, switch "
        f"{chosen['switch_margin_v']:.3f} V",
        f"  unit current: {1e6 * chosen['current_a']:.2f} uA at tt, {unitcell.VDD_V} V; at most "
        f"{1e6 * chosen['max_current_a']:.2f} uA at a corner's own supply",
        f"  core area (hand estimate): {chosen['area_um2']:.0f} um2",
        f"switch: W {w:g} um (the CS W), L {unitcell.SWITCH_L_UM} um (kit minimum)",
    ]
    return lines


def size(data_path=DEVICES_JSON, jobs=None):
    """The chosen unit and the candidate just below it, with the fit and the kit parameters."""
    data = pelgrom.read(data_path)
    fit = pelgrom.fits(data, "nmos", montecarlo.grid())["current"]
    params = kit.mismatch("nmos")
    bounds = limits()
    points = evaluate(fit, params, jobs=jobs)
    chosen = choose(points, bounds)
    index = [p["scale"] for p in points].index(chosen["scale"])
    below = dict(points[index - 1], misses=judge(points[index - 1], bounds)[1]) if index else None
    check_against_kit(chosen)
    return fit, params, chosen, below


def check_against_kit(point):
    """The fitted sigma_u within KIT_FACTOR of the kit's closed form at the same size and gm/ID."""
    ratio = point["sigma_u"] / point["sigma_u_kit"]
    if not 1 / KIT_FACTOR <= ratio <= KIT_FACTOR:
        raise SizingError(f"the fitted sigma_u is {ratio:.3f} times the kit's closed form, past {KIT_FACTOR:g}")
    return ratio


def _round(x):
    if isinstance(x, dict):
        return {k: _round(v) for k, v in x.items()}
    if isinstance(x, float):
        return float(f"{x:.6g}")
    return x


def to_json(fit, params, chosen):
    """The sizing.json text: sorted keys, floats rounded to 6 significant digits."""
    w, l = chosen["w_um"], chosen["l_um"]
    doc = {"generator": "larvix.sizing (make size)", "note": "generated file; do not edit",
           "cs": {"w_um": w, "l_um": l}, "sw": {"w_um": w, "l_um": unitcell.SWITCH_L_UM},
           "method": "smallest current source of W/L 1.0/0.6 x scale that meets DNL at 4 sigma, "
                     "monotonicity at 6 sigma, INL at 3 sigma with the VSS IR term, headroom and "
                     "unit current at every corner, and the core area; sigma_u = gm/ID x the law "
                     "fitted to sigma(dI/I) of the single-device Monte Carlo",
           "fit_mv_um": {"a": 1e3 * fit.coefficient, "s_w": 1e3 * fit.width, "s_l": 1e3 * fit.length},
           "kit": dict(params, name="ihp-sg13g2", device="nmos", file=str(kit.MODELS / kit.MISMATCH_LIB)),
           **{key: chosen[key] for key in ("scale", "gm_over_id", "sigma_u", "sigma_u_kit", "dnl_sigmas",
                                           "monotonic_sigmas", "inl_lsb", "ir_inl_lsb", "margin_v",
                                           "switch_margin_v", "current_a", "max_current_a", "area_um2")},
           "wl_um2": w * l, "sigma_dnl_lsb": chosen["sigma_u"] * math.sqrt(STEP_VARIANCE)}
    return json.dumps(_round(doc), indent=2, sort_keys=True) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.sizing", description=__doc__)
    ap.add_argument("--data", default=str(DEVICES_JSON), help="single-device Monte Carlo JSON")
    ap.add_argument("--out", help="write the sizing JSON to this path")
    ap.add_argument("--unit", action="store_true", help="print W,L,SWITCH_W of sizing.json and stop")
    args = ap.parse_args(argv)
    try:
        if args.unit:
            w, l, switch_w, _ = read_unit()
            print(f"{w:g},{l:g},{switch_w:g}")
            return 0
        fit, params, chosen, below = size(args.data)
    except (SizingError, pelgrom.PelgromError, unitcell.UnitError, spice.SpiceError, kit.KitError,
            ValueError) as err:
        print(f"sizing: {err}", file=sys.stderr)
        return 1
    print("\n".join(arithmetic(fit, chosen, below)))
    if args.out:
        Path(args.out).write_text(to_json(fit, params, chosen))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
