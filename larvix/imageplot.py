"""Spectrum picture and table of the image bench's runs."""
import argparse
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from larvix import image, settling, spectrum  # noqa: E402
from larvix.layout.picture import name_generator  # noqa: E402

ORDERS = 16


def collect(folder):
    """{run name: (windows, figures, trace)} of every run folder of the bench, sorted by name."""
    runs = {}
    for run in sorted(Path(folder).iterdir()):
        if run.is_dir():
            trace = settling.read_trace(run / image.TRACE)
            windows, figures = image.measure(*trace)
            if "tau_note" in figures:
                raise image.ImageError(f"{run.name}: tau is not measured: {figures['tau_note']}")
            runs[run.name] = (windows, figures, trace)
    if not runs:
        raise image.ImageError(f"{folder} holds no run of the image bench")
    return runs


def levels(trace, window):
    """dBc of the harmonics 1 to ORDERS of the tone over one window."""
    time, current, _, _ = trace
    found = spectrum.harmonics(time, current, *window, image.F_TONE, list(range(1, ORDERS + 1)))
    tone = abs(found[1])
    return np.array([20 * math.log10(max(abs(found[order]), 1e-12 * tone) / tone) for order in found])


def theory(tau_s):
    """Theory in dBc at each harmonic of a sampled tone: the images at k f_clk +- f_tone, and
    nothing between them."""
    clock = 1 / image.CLOCK_S
    zoh, interp = {}, {}
    for order in range(1, ORDERS + 1):
        if order == 1 or order % image.CODES_PER_PERIOD not in (1, image.CODES_PER_PERIOD - 1):
            continue
        f = order * image.F_TONE
        zoh[f] = spectrum.hold_dbc(f, image.F_TONE, clock)
        interp[f] = zoh[f] - spectrum.interp_gain_db(tau_s, image.F_TONE, f)
    return zoh, interp


def draw(name, run, path):
    windows, figures, trace = run
    frequencies = image.F_TONE * np.arange(1, ORDERS + 1) / 1e6
    fig, axis = plt.subplots(figsize=(8, 4.5))
    for offset, (mode, color, label) in zip((-0.6, 0.6), (("zoh", "tab:blue", "INTERP = 0 (one hold)"),
                                                         ("interp", "tab:red", "INTERP = 1 (2-fold)"))):
        found = levels(trace, windows[mode])
        axis.vlines(frequencies + offset, -90, found, color=color, lw=2.5, label=label)
    zoh, interp = theory(figures["tau_ns"] * 1e-9)
    axis.plot(np.array(list(zoh)) / 1e6 - 0.6, list(zoh.values()), "k_", ms=16, mew=2, label="sinc theory")
    axis.plot(np.array(list(interp)) / 1e6 + 0.6, list(interp.values()), "kx", ms=8, mew=2,
              label=f"theory at tau = {figures['tau_ns']:.3f} ns")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("level against the 5 MHz tone (dBc)")
    axis.set_ylim(-90, 5)
    axis.set_xticks(frequencies[1::2])
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title(f"ampdac image bench, extracted, {name}: image gain {figures['image_gain_db']:.2f} dB "
                   f"(theory {figures['theory_gain_db']:.2f} dB)", fontsize=10)
    fig.tight_layout()
    fig.savefig(path, dpi=110, metadata={"Software": None})
    plt.close(fig)
    name_generator(path, "larvix.imageplot from the image bench's run folders")


def table(runs):
    lines = ["| run | image_dbc_zoh | image_dbc_interp | image_gain_db | tau_ns | theory_gain_db | CLK high (%) |",
             "|---|---|---|---|---|---|---|"]
    for name, (_, figures, _) in runs.items():
        lines.append(f"| {name} | {figures['image_dbc_zoh']:.2f} | {figures['image_dbc_interp']:.2f} "
                     f"| {figures['image_gain_db']:.2f} | {figures['tau_ns']:.3f} | {figures['theory_gain_db']:.2f} "
                     f"| {figures['clk_duty_pct']:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Spectrum picture and table of the image bench's runs")
    ap.add_argument("folder", nargs="?", default="build/signoff/ampdac/spec/image")
    ap.add_argument("--run", default="tt", help="the run whose spectrum is drawn")
    ap.add_argument("--png", default="designs/ampdac/docs/block_image.png")
    args = ap.parse_args(argv)
    try:
        runs = collect(args.folder)
        if args.run not in runs:
            raise image.ImageError(f"no run {args.run} in {args.folder}: {', '.join(runs)}")
        draw(args.run, runs[args.run], args.png)
        print(table(runs))
    except (image.ImageError, settling.SettlingError, spectrum.SpectrumError, OSError) as err:
        print(f"imageplot: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
