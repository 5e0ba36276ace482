"""Pictures and tables of the static bench's runs and mismatch samples."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from larvix import linearity  # noqa: E402

SAMPLE = re.compile(r"_sample_(\d+)$")


def collect(folder):
    """{run name: currents} of the corners and of the samples, each sorted."""
    corners, samples = {}, {}
    for run in sorted(Path(folder).iterdir()):
        if not run.is_dir():
            continue
        currents = linearity.read_sweep(run / linearity.SWEEP)
        found = SAMPLE.search(run.name)
        if found:
            samples[int(found.group(1))] = currents
        else:
            corners[run.name] = currents
    if not corners or not samples:
        raise linearity.LinearityError(f"{folder} lacks corner runs or sample runs")
    return corners, dict(sorted(samples.items()))


def draw_curves(corners, path):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(8, 6), sharex=True)
    for name, currents in corners.items():
        _, dnl, inl = linearity.curves(currents)
        top.plot(range(1, len(currents)), dnl[1:], lw=0.8, label=name)
        bottom.plot(range(len(currents)), inl, lw=0.8, label=name)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.legend(fontsize=7, ncol=3)
    top.set_title("ampdac_core static sweep, extracted, no mismatch")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def draw_samples(samples, path):
    figures = [linearity.figures(c) for c in samples.values()]
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.2))
    for ax, key, title in zip(axes, ("min_step_lsb", "dnl_lsb", "inl_lsb"),
                              ("smallest step (LSB)", "|DNL| worst (LSB)", "|INL| worst (LSB)")):
        ax.hist([f[key] for f in figures], bins=12, color="tab:blue", edgecolor="black")
        ax.set_xlabel(title)
    axes[0].set_ylabel(f"samples of {len(figures)}")
    fig.suptitle("ampdac_core, mismatch samples at tt, 1.08 V")
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


def table(corners, samples):
    lines = ["| run | dnl_lsb | inl_lsb | min_step_lsb | lsb_ua | full_scale_ma |", "|---|---|---|---|---|---|"]
    for name, currents in corners.items():
        f = linearity.figures(currents)
        lines.append(f"| {name} | {f['dnl_lsb']:.4f} | {f['inl_lsb']:.4f} | {f['min_step_lsb']:.4f} "
                     f"| {f['lsb_ua']:.2f} | {f['full_scale_ma']:.3f} |")
    figures = {number: linearity.figures(c) for number, c in samples.items()}
    for key, pick in (("dnl_lsb", max), ("inl_lsb", max), ("min_step_lsb", min)):
        values = {number: f[key] for number, f in figures.items()}
        which = pick(values, key=values.get)
        mean = sum(values.values()) / len(values)
        lines.append(f"| {len(values)} samples, {key}: {pick.__name__} {values[which]:.4f} (sample {which}), "
                     f"mean {mean:.4f} | | | | | |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Pictures and table of the static bench's runs")
    ap.add_argument("folder", nargs="?", default="build/signoff/ampdac/spec/static")
    ap.add_argument("--out", default="designs/ampdac/docs")
    args = ap.parse_args(argv)
    try:
        corners, samples = collect(args.folder)
        out = Path(args.out)
        draw_curves(corners, out / "static_dnl_inl.png")
        draw_samples(samples, out / "static_samples.png")
        print(table(corners, samples))
    except (linearity.LinearityError, OSError) as err:
        print(f"staticplot: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
