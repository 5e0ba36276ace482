"""IR check: the INL that the shared VSS resistance predicts, beside the static run."""
import argparse
import sys
from pathlib import Path

from larvix import parasitics, sizing

CODES = 256
LIMIT = 2.0   # hand and extracted INL agree within this factor


class IRCheckError(Exception):
    pass


def hand_inl(gm_over_id, full_scale_a, r_shared_ohm):
    """Endpoint INL in LSB of a shared resistance R: every Vgs falls by I(code) R, so the
    curve bows by (N - 1) / 4 x gm/ID x I_FS x R at mid-scale."""
    return (CODES - 1) / 4 * gm_over_id * full_scale_a * r_shared_ohm


def read_figures(path, names):
    """Figures "name = number" of a post script's log; each name must be there once."""
    path = Path(path)
    if not path.is_file():
        raise IRCheckError(f"missing {path}: run the sign-off first")
    found = {}
    for line in path.read_text().splitlines():
        name, sep, value = line.partition("=")
        if sep and name.strip() in names:
            if name.strip() in found:
                raise IRCheckError(f"{path}: {name.strip()} printed twice")
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise IRCheckError(f"{path}: unparsed value of {name.strip()}: {value.strip()!r}") from None
    if missing := [n for n in names if n not in found]:
        raise IRCheckError(f"{path}: no figure {', '.join(missing)}")
    return found


def compare(hand, extracted):
    ratio = extracted / hand if hand > 0 else float("inf")
    return ratio, 1 / LIMIT <= ratio <= LIMIT


def main(argv=None):
    ap = argparse.ArgumentParser(description="Hand INL from the shared VSS resistance beside the extracted static run")
    ap.add_argument("--netlist", default="build/pex/ampdac_core.spice")
    ap.add_argument("--runs", default="build/signoff/ampdac/spec", help="signoff's spec folder")
    ap.add_argument("--corner", default="ff_1v32_m40")
    args = ap.parse_args(argv)
    try:
        _, cs_l, _, _ = sizing.read_unit()
        netlist = parasitics.read_netlist(args.netlist)
        r = parasitics.effective_resistance(netlist, "VSS", f"{cs_l}u", "RF").shared
        unit = read_figures(Path(args.runs) / "unit" / args.corner / "post.log", ["cs_gm_over_id"])
        static = read_figures(Path(args.runs) / "static" / args.corner / "post.log", ["inl_lsb", "full_scale_ma"])
    except (IRCheckError, ValueError, OSError) as err:
        print(f"ir check: FAIL: {err}")
        return 1

    hand = hand_inl(unit["cs_gm_over_id"], static["full_scale_ma"] * 1e-3, r)
    ratio, agree = compare(hand, static["inl_lsb"])
    print("| corner | shared VSS R | gm/ID | full scale | hand INL | extracted INL | ratio |")
    print(f"| {args.corner} | {r * 1e3:.2f} mOhm | {unit['cs_gm_over_id']:.3g} | {static['full_scale_ma']:.3f} mA "
          f"| {hand:.4f} LSB | {static['inl_lsb']:.4f} LSB | {ratio:.2f} |")
    if not agree:
        print(f"ir check: FAIL: extracted INL is {ratio:.2f} x the hand INL, outside a factor of {LIMIT:g}")
        return 1
    print(f"ir check: pass (within a factor of {LIMIT:g})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
