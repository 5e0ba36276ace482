"""First-cut unit size of the amplitude DAC from the kit's mismatch parameters."""
import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

from larvix import kit

GM_OVER_ID = 6.0          # /V, assumed until the Monte Carlo fit
L_CS_UM = 0.6             # um, first cut
L_SW_UM = 0.13            # um, the kit's minimum lv length
W_STEP_UM = 0.1           # um, W grid
W_MAX_UM = 1000.0         # um, no unit is wider
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "ampdac.limits.toml"
SIZING_JSON = Path(__file__).resolve().parents[1] / "designs" / "ampdac" / "sizing.json"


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


def spec_max(row, path=LIMITS):
    """The `max` bound of one [[spec]] row of the limits file."""
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise ValueError(f"cannot read the specification {path}: {err}") from None
    for spec in data.get("spec", []):
        if spec.get("name") == row and "max" in spec:
            return float(spec["max"])
    raise ValueError(f"{path}: no [[spec]] row {row} with a max")


DNL_LIMIT_LSB = spec_max("dnl")   # LSB, the limits file's dnl row
DNL_SIGMAS = 4.0          # DNL row at 4 sigma
MONO_SIGMAS = 6.0         # monotonicity at 6 sigma
STEP_VARIANCE = 31 / 2    # worst DNL step variance in units of sigma_u^2
PLAN_W_UM, PLAN_L_UM = 1.0, 0.6   # um, hand-estimate cut, WL 0.6 um2
PLAN_FACTOR = 1.5         # largest WL ratio to the hand-estimate cut
KEYS = ("delvto_v_um", "factuo_um", "dw_m", "dl_m")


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


def terms(params, w_um, l_um, gm_over_id=GM_OVER_ID):
    """The four variance terms of sigma_u^2 (relative current, squared)."""
    _check(params, gm_over_id, l_um)
    wl = w_um * l_um
    return ((gm_over_id * params["delvto_v_um"]) ** 2 / wl,
            params["factuo_um"] ** 2 / wl,
            (params["dw_m"] / (w_um * 1e-6)) ** 2,
            (params["dl_m"] / (l_um * 1e-6)) ** 2)


def sigma_unit(params, w_um, l_um, gm_over_id=GM_OVER_ID):
    """sigma(I)/I of one unit of W x L um."""
    return math.sqrt(sum(terms(params, w_um, l_um, gm_over_id)))


def sigma_target(limit_lsb=DNL_LIMIT_LSB, n_sigma=DNL_SIGMAS):
    """Largest sigma_u that keeps the worst DNL step within limit_lsb at n_sigma."""
    return limit_lsb / (n_sigma * math.sqrt(STEP_VARIANCE))


def size_unit(params, gm_over_id=GM_OVER_ID, l_um=L_CS_UM):
    """Smallest CS W (a multiple of 0.1 um) at length l_um that meets sigma_target()."""
    _check(params, gm_over_id, l_um)
    target = sigma_target()
    floor = params["dl_m"] / (l_um * 1e-6)
    if floor >= target:
        raise ValueError(f"dL/L = {floor:.4g} alone exceeds the target {target:.4g} at L {l_um} um")
    for k in range(1, round(W_MAX_UM / W_STEP_UM) + 1):
        w_um = round(k * W_STEP_UM, 6)
        s = sigma_unit(params, w_um, l_um, gm_over_id)
        if s <= target:
            break
    else:
        raise ValueError(f"no W up to {W_MAX_UM} um meets sigma_u <= {target:.4g}")
    s_dnl = s * math.sqrt(STEP_VARIANCE)
    return {"cs": {"w_um": w_um, "l_um": l_um}, "sw": {"w_um": w_um, "l_um": L_SW_UM},
            "gm_over_id": gm_over_id, "sigma_u": s, "sigma_u_target": target,
            "sigma_dnl_lsb": s_dnl, "wl_um2": w_um * l_um,
            "margin_dnl_sigma": DNL_LIMIT_LSB / s_dnl, "margin_monotonic_sigma": 1.0 / s_dnl}


def near_plan(wl_um2):
    """True when the cut's WL is within PLAN_FACTOR of PLAN_W_UM x PLAN_L_UM."""
    plan = PLAN_W_UM * PLAN_L_UM
    return plan / PLAN_FACTOR <= wl_um2 <= plan * PLAN_FACTOR


def arithmetic(params, res):
    """The printed arithmetic of one cut, one line a step."""
    g, cs = res["gm_over_id"], res["cs"]
    w, l, t = cs["w_um"], cs["l_um"], res["sigma_u_target"]
    tv = terms(params, w, l, g)
    w0 = round(w - W_STEP_UM, 6)
    s0 = f"{100 * sigma_unit(params, w0, l, g):.3f} %" if w0 > 0 else "none (W at the grid minimum)"
    plan = "near" if near_plan(res["wl_um2"]) else "NOT near"
    return [
        "larvix.sizing: first-cut unit size, closed form",
        f"kit ihp-sg13g2 lv nmos: A_VT {1e3 * params['delvto_v_um']:.4g} mV um, A_beta "
        f"{100 * params['factuo_um']:.4g} % um, dW {1e9 * params['dw_m']:.4g} nm, "
        f"dL {1e9 * params['dl_m']:.4g} nm",
        f"gm/ID {g:g} /V (assumed; the Monte Carlo fit replaces it)",
        f"worst DNL step: sigma = sigma_u x sqrt(31/2) = {math.sqrt(STEP_VARIANCE):.4f} sigma_u",
        f"target: {DNL_LIMIT_LSB} LSB / ({DNL_SIGMAS:g} x {math.sqrt(STEP_VARIANCE):.4f})"
        f" -> sigma_u <= {100 * t:.3f} %",
        f"CS L {l:g} um, W {w0:.1f} um: sigma_u {s0} (above the target)",
        f"CS L {l:g} um, W {w:.1f} um: sigma_u^2 = ({g:g} x {1e3 * params['delvto_v_um']:.4g} mV um)^2"
        f" / {w * l:.4g} um2 + ({100 * params['factuo_um']:.4g} % um)^2 / {w * l:.4g} um2"
        f" + ({1e9 * params['dw_m']:.4g} nm / {w:.1f} um)^2 + ({1e9 * params['dl_m']:.4g} nm / {l:g} um)^2",
        "  = " + " + ".join(f"{v:.4g}" for v in tv) + f" = {sum(tv):.4g}"
        f" -> sigma_u {100 * res['sigma_u']:.3f} % <= {100 * t:.3f} %",
        f"WL {res['wl_um2']:.4g} um2",
        f"sigma_dnl = {100 * res['sigma_u']:.3f} % x {math.sqrt(STEP_VARIANCE):.4f}"
        f" = {res['sigma_dnl_lsb']:.4f} LSB",
        f"DNL margin: {DNL_LIMIT_LSB} / {res['sigma_dnl_lsb']:.4f} = "
        f"{res['margin_dnl_sigma']:.2f} sigma (target {DNL_SIGMAS:g})",
        f"monotonic margin: 1 / {res['sigma_dnl_lsb']:.4f} = "
        f"{res['margin_monotonic_sigma']:.2f} sigma (target {MONO_SIGMAS:g})",
        f"switch: W {res['sw']['w_um']:.1f} um (the CS W), L {res['sw']['l_um']:g} um (kit minimum)",
        f"plan check: WL {res['wl_um2']:.4g} um2 is {plan} the plan's {PLAN_W_UM * PLAN_L_UM:g} um2"
        f" (W {PLAN_W_UM:.1f}, L {PLAN_L_UM:g} um; within a factor {PLAN_FACTOR:g})",
    ]


def _round(x):
    if isinstance(x, dict):
        return {k: _round(v) for k, v in x.items()}
    if isinstance(x, float):
        return float(f"{x:.6g}")
    return x


def to_json(params, res):
    """The sizing.json text: sorted keys, floats rounded to 6 significant digits."""
    doc = dict(res, generator="larvix.sizing (make size)", note="generated file; do not edit",
               method="closed form: sigma_u^2 = (gm/ID A_VT)^2/(WL) + A_beta^2/(WL) + (dW/W)^2"
                      " + (dL/L)^2; worst DNL step sigma_u sqrt(31/2) LSB; |DNL| <= 0.5 LSB at"
                      " 4 sigma; CS L 0.6 um, smallest W on a 0.1 um grid",
               kit=dict(params, name="ihp-sg13g2", device="nmos",
                        file=str(kit.MODELS / kit.MISMATCH_LIB)))
    return json.dumps(_round(doc), indent=2, sort_keys=True) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.sizing", description=__doc__.split("\n")[0])
    ap.add_argument("--out", help="write the sizing JSON to this path")
    args = ap.parse_args(argv)
    params = kit.mismatch("nmos")
    res = size_unit(params)
    print("\n".join(arithmetic(params, res)))
    if not near_plan(res["wl_um2"]):
        print("error: the cut is not near the plan; the kit parameters or the formula differ",
              file=sys.stderr)
        return 1
    if args.out:
        with open(args.out, "w") as f:
            f.write(to_json(params, res))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
