"""Post script of the DAC's image bench: the 35 MHz image in both INTERP modes, and tau."""
import os
import sys
from pathlib import Path

import numpy as np

from larvix import settling, spectrum

TRACE = "image_trace.txt"
F_TONE = 5e6
F_IMAGE = 35e6
CLOCK_S = 25e-9
CLOCK_TOLERANCE = 0.01
CODES_PER_PERIOD = 8
WINDOW_BEFORE_EDGE_S = 2.5e-9
LEVEL_S = 1e-9
# half-steps smaller than this part of the window's swing give no tau
MIN_HALF_STEP = 0.05
MIN_TAU_STEPS = 4


class ImageError(Exception):
    pass


def edges_of(time, clk, interp):
    """Rising edges and falling edges, each (time, INTERP high), after checking the clock's period."""
    try:
        edges = settling.clock_edges(time, clk, interp)
    except settling.SettlingError as err:
        raise ImageError(str(err)) from None
    rising = [(at, high) for at, clock, high in edges if clock == "rise"]
    falling = [(at, high) for at, clock, high in edges if clock == "fall"]
    if len(rising) < 2:
        raise ImageError(f"the trace holds {len(rising)} rising clock edges")
    periods = np.diff([at for at, _ in rising])
    worst = periods[np.argmax(np.abs(periods - CLOCK_S))]
    if abs(worst - CLOCK_S) > CLOCK_TOLERANCE * CLOCK_S:
        raise ImageError(f"a clock period of {worst * 1e9:.3f} ns: the bench runs at {CLOCK_S * 1e9:g} ns")
    return rising, falling


def duty(rising, falling):
    """Mean high phase of the clock at the pin over its whole periods, as a fraction."""
    highs = []
    for (start, _), (end, _) in zip(rising, rising[1:]):
        fall = [at for at, _ in falling if start < at < end]
        if len(fall) != 1:
            raise ImageError(f"{len(fall)} falling edges between the rising edges at {start * 1e9:.3f} and "
                             f"{end * 1e9:.3f} ns")
        highs.append((fall[0] - start) / (end - start))
    return float(np.mean(highs))


def windows(time, rising, falling):
    """The zero-order-hold and interpolated windows, one tone period each: the first ends before
    the last rising edge with INTERP low, the second starts before the first rising edge after
    the first falling edge with INTERP high."""
    period = 1 / F_TONE
    last_low = [at for at, high in rising if not high]
    first_fall = [at for at, high in falling if high]
    if not last_low or not first_fall:
        raise ImageError("the trace must hold rising edges with INTERP low and falling edges with INTERP high")
    zoh_end = last_low[-1] - WINDOW_BEFORE_EDGE_S
    after = [at for at, _ in rising if at > first_fall[0]]
    if not after:
        raise ImageError("no rising edge follows the first falling edge with INTERP high")
    interp_start = after[0] - WINDOW_BEFORE_EDGE_S
    found = {"zoh": (zoh_end - period, zoh_end), "interp": (interp_start, interp_start + period)}
    if found["zoh"][0] < time[0] or found["interp"][1] > time[-1] + 1e-6 * period:
        raise ImageError(f"the trace from {time[0] * 1e9:.1f} to {time[-1] * 1e9:.1f} ns does not hold both "
                         f"windows, {found['zoh'][0] * 1e9:.1f} to {found['interp'][1] * 1e9:.1f} ns")
    if found["interp"][0] < zoh_end:
        raise ImageError("the two windows overlap: INTERP rises inside the zero-order-hold window")
    for mode, (start, stop) in found.items():
        count = sum(start < at < stop for at, _ in rising)
        if count != CODES_PER_PERIOD:
            raise ImageError(f"the {mode} window holds {count} rising edges, expected {CODES_PER_PERIOD}")
        modes = {high for at, high in rising + falling if start < at < stop}
        if modes != {mode == "interp"}:
            raise ImageError(f"INTERP changes inside the {mode} window")
    return found


def first_crossing(time, wave, level, start, end, upward):
    """First time after start, before end, that the wave crosses the level in the step's direction."""
    times, values = settling.segment(time, wave, start, end)
    past = values >= level if upward else values <= level
    k = np.flatnonzero(past)
    if len(k) == 0 or k[0] == 0:
        return None
    k = k[0]
    return times[k - 1] + (level - values[k - 1]) / (values[k] - values[k - 1]) * (times[k] - times[k - 1])


def tau(time, current, rising, falling, window):
    """Mean delay from bank B's half-step on a falling edge to bank A's on the next rising edge,
    each at its midpoint, over the rising edges in the interpolated window."""
    start, stop = window
    swing = np.ptp(settling.segment(time, current, start, stop)[1])
    falls = [at for at, high in falling if high]
    delays = []
    for rise in [at for at, _ in rising if start < at < stop]:
        before = [at for at in falls if at < rise]
        after = [at for at in falls if at > rise]
        if not before or not after:
            continue
        fall, next_fall = before[-1], after[0]
        old = settling.mean(time, current, fall - LEVEL_S, fall)
        middle = settling.mean(time, current, rise - LEVEL_S, rise)
        new = settling.mean(time, current, next_fall - LEVEL_S, next_fall)
        if min(abs(middle - old), abs(new - middle)) < MIN_HALF_STEP * swing:
            continue
        if (middle - old) * (new - middle) < 0:
            raise ImageError(f"the half-steps at {fall * 1e9:.3f} and {rise * 1e9:.3f} ns go opposite ways")
        upward = new > old
        at_b = first_crossing(time, current, (old + middle) / 2, fall, rise, upward)
        at_a = first_crossing(time, current, (middle + new) / 2, rise, next_fall, upward)
        if at_b is None or at_a is None:
            raise ImageError(f"no midpoint crossing of the half-step after {fall * 1e9:.3f} or {rise * 1e9:.3f} ns")
        delays.append(at_a - at_b)
    if len(delays) < MIN_TAU_STEPS:
        raise ImageError(f"{len(delays)} code steps give tau, expected at least {MIN_TAU_STEPS}")
    return float(np.mean(delays)), float(np.ptp(delays))


def measure(time, current, clk, interp):
    """The windows and the figures. Without half-steps to time, tau, its spread and the theory
    are None and tau_note says why; the gains still stand, so that a run with the modes
    swapped shows its negative gain."""
    rising, falling = edges_of(time, clk, interp)
    found = windows(time, rising, falling)
    figures = {}
    try:
        for mode, (start, stop) in found.items():
            figures[f"image_dbc_{mode}"] = spectrum.image_dbc(time, current, start, stop, F_TONE, F_IMAGE)
    except spectrum.SpectrumError as err:
        raise ImageError(str(err)) from None
    figures["image_gain_db"] = figures["image_dbc_zoh"] - figures["image_dbc_interp"]
    figures.update(tau_ns=None, tau_spread_ns=None, theory_gain_db=None)
    try:
        delay, spread = tau(time, current, rising, falling, found["interp"])
        figures.update(tau_ns=delay * 1e9, tau_spread_ns=spread * 1e9,
                       theory_gain_db=spectrum.interp_gain_db(delay, F_TONE, F_IMAGE))
    except ImageError as err:
        figures["tau_note"] = str(err)
    except ValueError as err:
        figures["tau_note"] = f"the theory at the measured tau: {err}"
    figures["theory_zoh_dbc"] = spectrum.zoh_image_dbc(F_TONE, F_IMAGE + F_TONE)
    figures["clk_duty_pct"] = 100 * duty(rising, falling)
    return found, figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        run_dir = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise ImageError("no run folder: give it as the argument or in SIGNOFF_DIR")
        found, figures = measure(*settling.read_trace(Path(run_dir) / TRACE))
    except (ImageError, settling.SettlingError, OSError, ValueError) as err:
        print(f"image: {err}", file=sys.stderr)
        return 1
    for mode, (start, stop) in found.items():
        print(f"* {mode} window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    note = figures.pop("tau_note", None)
    for name, value in figures.items():
        if value is not None:
            print(f"{name} = {value:.6g}")
    if note:
        print(f"image: tau is not measured, so the theory is not printed: {note}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
