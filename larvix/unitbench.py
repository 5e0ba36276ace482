"""Post script of the unit bench ampdac_unit_tb."""
import math
import os
import sys
from pathlib import Path

from larvix import sizing

NEEDED = ("l", "vds", "vdss", "vgs", "vth", "ids", "gm")


class BenchError(Exception):
    pass


def parse_show(text):
    """Devices of ngspice's `show` table, as a list of dicts of floats (PSP blocks only)."""
    devices, block, in_psp = [], None, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].endswith(":"):               # block header, " PSP103VA: A simulator ..."
            in_psp, block = words[0].startswith("PSP103"), None
        elif words[0] == "device":
            block = [{"name": n} for n in words[1:]] if in_psp else None
            devices.extend(block or [])
        elif block is not None and words[0] != "model":
            key, vals = words[0], words[1:]
            if len(vals) != len(block):
                raise BenchError(f"show table: row {key} has {len(vals)} values for {len(block)} devices")
            for dev, v in zip(block, vals):
                try:
                    dev[key] = float(v)
                except ValueError:
                    raise BenchError(f"show table: unparsed value {v!r} of {key}") from None
    for dev in devices:
        for key in NEEDED:
            if key not in dev or not math.isfinite(dev[key]):
                raise BenchError(f"show table: device {dev['name']} lacks {key}")
    return devices


def classify(devices, cs_l_um, sw_l_um):
    """The current source and the switch of the unit, told by drawn length."""
    if len(devices) != 2:
        raise BenchError(f"expected the unit's 2 devices, found {len(devices)}")
    if abs(cs_l_um - sw_l_um) < 0.01:
        raise BenchError("CS and switch lengths are equal: the devices cannot be told apart")

    def near(dev, l_um):
        return abs(dev["l"] * 1e6 - l_um) < 0.0025

    cs = [d for d in devices if near(d, cs_l_um)]
    sw = [d for d in devices if near(d, sw_l_um)]
    if len(cs) != 1 or len(sw) != 1:
        raise BenchError(f"lengths {[d['l'] for d in devices]} m do not match CS {cs_l_um} um "
                         f"and switch {sw_l_um} um")
    return cs[0], sw[0]


def figures(devices, cs_l_um, sw_l_um):
    cs, sw = classify(devices, cs_l_um, sw_l_um)
    vov = cs["vgs"] - cs["vth"]
    hand = cs["gm"] * vov / 2
    if cs["ids"] <= 0 or vov <= 0:
        raise BenchError(f"the current source is off: ids {cs['ids']} A, Vov {vov} V")
    return {
        "cs_margin_v": cs["vds"] - cs["vdss"],
        "sw_margin_v": sw["vds"] - sw["vdss"],
        "cs_vov_v": vov,
        "cs_gm_over_id": cs["gm"] / cs["ids"],
        "unit_hand_ua": hand * 1e6,
        "unit_sim_ua": cs["ids"] * 1e6,
        "hand_ratio": hand / cs["ids"],
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    run_dir = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    try:
        _, cs_l, _, sw_l = sizing.read_unit()
        table = run_dir / "unit_op.txt"
        if not table.is_file():
            raise BenchError(f"missing {table}: the bench's .op did not write its table")
        for key, val in figures(parse_show(table.read_text()), cs_l, sw_l).items():
            print(f"{key} = {val:.6g}")
    except (BenchError, OSError, ValueError) as err:
        print(f"unitbench: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
