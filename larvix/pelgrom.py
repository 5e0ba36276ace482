"""Pelgrom's law of lv MOS mismatch, fitted to the single-device Monte Carlo."""
import argparse
import json
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from larvix import kit, montecarlo

MIN_SAMPLES = 200
KIT_TOLERANCE = 0.15    # fitted A_VT against the kit's delvto parameter


class PelgromError(Exception):
    pass


def area_term(coefficient, w_um, l_um):
    """The area part of the law: a coefficient over the square root of the gate area."""
    return coefficient / np.sqrt(w_um * l_um)


def law(params, w_um, l_um):
    """sigma of one device of W x L um, from (A, s_W, s_L) in the sigma's unit times um."""
    coefficient, width, length = params
    return np.sqrt(area_term(coefficient, w_um, l_um) ** 2 + (width / w_um) ** 2 + (length / l_um) ** 2)


@dataclass
class Fit:
    coefficient: float     # A, the sigma's unit x um
    width: float           # s_W, the sigma's unit x um
    length: float          # s_L, the sigma's unit x um
    ratios: list           # fit over Monte Carlo, a size each

    @property
    def params(self):
        return (self.coefficient, self.width, self.length)


def fit(sizes, sigmas, scale=None, expected=None):
    """Least squares of log(scale x law / sigma) over the sizes, every term at least 0.
    scale multiplies the law a size (each size's gm/ID for currents); expected is the grid
    that the sizes must cover exactly."""
    sizes = [tuple(float(x) for x in size) for size in sizes]
    sigmas = np.asarray(sigmas, dtype=float)
    scale = np.ones(len(sizes)) if scale is None else np.asarray(scale, dtype=float)
    if expected is not None:
        missing = sorted(set(map(tuple, expected)) - set(sizes))
        if missing:
            raise PelgromError(f"no data for the size W {missing[0][0]} L {missing[0][1]} um of the grid")
        if len(sizes) != len(expected):
            raise PelgromError(f"{len(sizes)} sizes of data for a grid of {len(expected)}")
    if len(sizes) != len(sigmas) or len(sizes) != len(scale):
        raise PelgromError("sizes, sigmas and scales differ in length")
    if len(sizes) < 4:
        raise PelgromError(f"{len(sizes)} sizes cannot fix three terms and show a residual")
    if not (np.all(np.isfinite(sigmas)) and np.all(np.isfinite(scale))):
        raise PelgromError("a sigma or a scale is NaN or infinite")
    if np.any(sigmas <= 0) or np.any(scale <= 0):
        raise PelgromError("a sigma or a scale is not positive")
    w = np.array([size[0] for size in sizes])
    l = np.array([size[1] for size in sizes])
    # Terms are fitted in units of a first guess of A, so all three are near 1.
    guess = float(np.median(sigmas / scale * np.sqrt(w * l)))

    def residuals(x):
        return np.log(scale * law(x * guess, w, l) / sigmas)

    done = least_squares(residuals, x0=[1.0, 0.1, 0.1], bounds=(0, np.inf))
    if not done.success:
        raise PelgromError(f"the fit did not converge: {done.message}")
    params = done.x * guess
    return Fit(*(float(p) for p in params), ratios=[float(r) for r in np.exp(done.fun)])


def spread(samples, relative):
    """sigma of each column of a samples-by-sizes table, over the mean where relative."""
    table = np.asarray(samples, dtype=float)
    if table.ndim != 2 or table.shape[0] < MIN_SAMPLES:
        raise PelgromError(f"{table.shape[0] if table.ndim == 2 else 0} samples a size, "
                           f"at least {MIN_SAMPLES} needed")
    if not np.all(np.isfinite(table)):
        raise PelgromError("a sample is NaN or infinite")
    sigma = table.std(axis=0, ddof=1)
    return sigma / table.mean(axis=0) if relative else sigma


def fits(data, device, grid):
    """The gate fit, sigma(dVgs) at constant current, and the current fit, sigma(dI/I) at
    constant gate voltage over each size's own gm/ID, of one device of Monte Carlo data."""
    try:
        part, sizes = data[device], data["sizes"]
        gate = spread(part["samples_vgs_v"], relative=False)
        current = spread(part["samples_current_a"], relative=True)
        g = part["gm_over_id"]
    except (KeyError, TypeError) as err:
        raise PelgromError(f"Monte Carlo data lacks {err}") from None
    return {"gate": fit(sizes, gate, expected=grid), "current": fit(sizes, current, g, expected=grid),
            "sigma_vgs_v": gate, "sigma_current": current, "gm_over_id": g, "sizes": sizes}


def read(path):
    try:
        return json.loads(open(path).read())
    except FileNotFoundError:
        raise PelgromError(f"missing Monte Carlo data {path}: run `make pelgrom`") from None
    except (OSError, ValueError) as err:
        raise PelgromError(f"unreadable Monte Carlo data {path}: {err}") from None


def report(result, device, delvto):
    """The fit's table and A_VT beside the kit's parameter."""
    gate, current = result["gate"], result["current"]
    lines = [f"{device}: {len(result['sizes'])} sizes",
             "| W (um) | L (um) | WL (um2) | gm/ID (1/V) | sigma(dVgs) MC (mV) | fit/MC "
             "| sigma(dI/I) MC (%) | fit/MC |",
             "|---|---|---|---|---|---|---|---|"]
    for k, (w, l) in enumerate(result["sizes"]):
        lines.append(f"| {w:g} | {l:g} | {w * l:.4g} | {result['gm_over_id'][k]:.2f} "
                     f"| {1e3 * result['sigma_vgs_v'][k]:.3f} | {gate.ratios[k]:.3f} "
                     f"| {100 * result['sigma_current'][k]:.3f} | {current.ratios[k]:.3f} |")
    ratio = gate.coefficient / delvto
    lines += [f"{device} gate fit: A_VT {1e3 * gate.coefficient:.3f} mV um, s_W {1e3 * gate.width:.3f} mV um, "
              f"s_L {1e3 * gate.length:.3f} mV um; fit/MC {min(gate.ratios):.3f} to {max(gate.ratios):.3f}",
              f"{device} current fit: A {1e3 * current.coefficient:.3f} mV um, s_W {1e3 * current.width:.3f} mV um, "
              f"s_L {1e3 * current.length:.3f} mV um, times gm/ID; fit/MC {min(current.ratios):.3f} to "
              f"{max(current.ratios):.3f}",
              f"{device} A_VT fitted {1e3 * gate.coefficient:.3f} mV um, kit delvto {1e3 * delvto:.3f} mV um, "
              f"ratio {ratio:.3f}"]
    return lines, abs(ratio - 1) <= KIT_TOLERANCE


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m larvix.pelgrom", description=__doc__)
    ap.add_argument("data", help="JSON of the single-device Monte Carlo (larvix.montecarlo devices)")
    args = ap.parse_args(argv)
    try:
        data = read(args.data)
        ok = True
        for device in kit.DEVICES:
            lines, agree = report(fits(data, device, montecarlo.grid()), device,
                                  kit.mismatch(device)["delvto_v_um"])
            print("\n".join(lines))
            if not agree:
                print(f"pelgrom: FAIL: the fitted {device} A_VT is more than {100 * KIT_TOLERANCE:g} % "
                      "from the kit's delvto parameter")
                ok = False
    except (PelgromError, kit.KitError) as err:
        print(f"pelgrom: {err}", file=sys.stderr)
        return 1
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
