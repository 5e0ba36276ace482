"""Picture of the ramp bench's run: the envelope model's error by code."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from larvix import envelope, ramp  # noqa: E402
from larvix.layout.picture import name_generator  # noqa: E402


def collect(folder, table=envelope.TABLE):
    """The figures and window rows of one run folder of the ramp bench."""
    folder = Path(folder)
    dc = ramp.read_dc(folder / "static" / ramp.DC_TRACE)
    parts = {part: ramp.read_trace(folder / f"part{part}" / ramp.TRACE) for part in ramp.PARTS}
    result, rows = ramp.figures(dc, parts, envelope.read_table(table))
    return dc, result, rows


def draw(dc, rows, path):
    """The static part's error at every code, and each window of the transient at the code of
    bank B, where both banks hold one code and where they hold two."""
    core, model = dc
    lsb = ramp.lsb_of(core)
    fig, ax = plt.subplots(figsize=(9, 4))
    # in thousandths of an LSB: at the row's +-0.5 LSB every point lies on zero
    ax.plot(range(len(core)), 1e3 * (model - core) / lsb, lw=0.8, color="black", label=".dc, model less core")
    windows = [row for part_rows in rows.values() for row in part_rows]
    split = [(row[2], 1e3 * row[5]) for row in windows if row[1] != row[2]]
    same = [(row[2], 1e3 * row[5]) for row in windows if row[1] == row[2]]
    ax.plot(*zip(*split), "s", ms=6, mfc="none", color="tab:red", label="transient, bank B one code ahead")
    ax.plot(*zip(*same), "o", ms=3, color="tab:blue", label="transient, both banks on the code")
    ax.axhline(0, color="grey", lw=0.5)
    ax.set_xlabel("code (bank B's in the transient)")
    ax.set_ylabel("model less block (0.001 LSB)")
    ax.set_xlim(-4, 260)
    ax.legend(fontsize=7, loc="best")
    ax.set_title("ampdac envelope model against the extracted core and block, tt (row: within 500)")
    fig.tight_layout()
    fig.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(fig)
    name_generator(path, "larvix.rampplot from the ramp bench's run folder")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Picture of the ramp bench's run")
    ap.add_argument("folder", nargs="?", default="build/signoff/ampdac/spec/ramp/tt")
    ap.add_argument("--png", default="designs/ampdac/docs/envelope_ramp.png")
    args = ap.parse_args(argv)
    try:
        dc, result, rows = collect(args.folder)
        draw(dc, rows, args.png)
    except (ramp.RampError, envelope.EnvelopeError, OSError) as err:
        print(f"rampplot: {err}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
