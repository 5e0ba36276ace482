"""Picture and table of the settle bench's runs."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from larvix import settling  # noqa: E402
from larvix.layout.picture import name_generator  # noqa: E402


def collect(folder):
    """{run name: trace} of every run folder of the bench, sorted by name."""
    runs = {}
    for run in sorted(Path(folder).iterdir()):
        if run.is_dir():
            runs[run.name] = settling.read_trace(run / settling.TRACE)
    if not runs:
        raise settling.SettlingError(f"{folder} holds no run of the settle bench")
    return runs


def draw(runs, path):
    """Output current in block LSB against time, each run on its own zero, with CLK below."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True, height_ratios=[4, 1])
    for name, (time, current, clk, interp) in runs.items():
        table, _ = settling.measure(time, current, clk, interp)
        zero, lsb = scale(table)
        top.plot(time * 1e9, (current - zero) / lsb, lw=0.8, label=name)
    time, _, clk, interp = next(iter(runs.values()))
    bottom.plot(time * 1e9, clk / clk.max(), lw=0.8, color="black", label="CLK")
    bottom.plot(time * 1e9, interp / clk.max(), lw=0.8, color="tab:red", label="INTERP")
    top.set_ylabel("output current (LSB)")
    bottom.set_ylabel("level")
    bottom.set_xlabel("time (ns)")
    top.legend(fontsize=7, ncol=3)
    bottom.legend(fontsize=7, loc="center left")
    top.set_title("ampdac settle bench, extracted: INTERP low, then high")
    fig.tight_layout()
    fig.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(fig)
    name_generator(path, "larvix.settleplot from the settle bench's run folders")


def scale(table):
    """Current of code 0 and the block LSB, in A, from the targets of the bank edges."""
    targets = [row["target_ma"] * 1e-3 for row in table if row["target_ma"] is not None]
    return min(targets), (max(targets) - min(targets)) / (settling.CODES - 1)


def table(runs):
    lines = ["| run | settle_ns | settle_zoh_ns | settle_interp_ns | edges judged | LSB (uA) |",
             "|---|---|---|---|---|---|"]
    for name, trace in runs.items():
        edges, result = settling.measure(*trace)
        lines.append(f"| {name} | {result['settle_ns']:.3f} | {result['settle_zoh_ns']:.3f} "
                     f"| {result['settle_interp_ns']:.3f} | {result['settle_edges']} | {scale(edges)[1] * 1e6:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Picture and table of the settle bench's runs")
    ap.add_argument("folder", nargs="?", default="build/signoff/ampdac/spec/settle")
    ap.add_argument("--png", default="designs/ampdac/docs/block_settle.png")
    args = ap.parse_args(argv)
    try:
        runs = collect(args.folder)
        draw(runs, args.png)
        print(table(runs))
    except (settling.SettlingError, OSError) as err:
        print(f"settleplot: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
