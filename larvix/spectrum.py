"""Sinc theory of the amplitude DAC's image, and the DFT of one period of a trace."""
import argparse
import math

import numpy as np

# 1 ps apart over 200 ns: a step between two samples moves by at most that
SAMPLES = 200000
MIN_POINTS = 100
# a window's length in tone periods may be off a whole number by this much
PERIOD_TOLERANCE = 1e-6


class SpectrumError(ValueError):
    pass


def _check(name, x):
    if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {x!r}")


def zoh_image_dbc(f_tone=5e6, f_clk=40e6):
    """Image level of a zero-order hold, dBc."""
    return hold_dbc(f_clk - f_tone, f_tone, f_clk)


def hold_dbc(f, f_tone=5e6, f_clk=40e6):
    """Level at f of a sampled tone through a zero-order hold, against the tone, dBc."""
    for name, x in (("f", f), ("f_tone", f_tone), ("f_clk", f_clk)):
        _check(name, x)
    if f_tone >= f_clk / 2:
        raise ValueError("the tone must lie below half the clock")
    sinc = lambda x: math.sin(math.pi * x) / (math.pi * x)  # noqa: E731
    if abs(sinc(f / f_clk)) < 1e-12:
        raise ValueError(f"the hold has a null at {f:g} Hz")
    return 20 * math.log10(abs(sinc(f / f_clk)) / abs(sinc(f_tone / f_clk)))


def interp_gain_db(tau_s, f_tone=5e6, f_image=35e6):
    """Image gain of 2-fold interpolation with the banks' copies tau_s apart, dB."""
    for name, x in (("tau_s", tau_s), ("f_tone", f_tone), ("f_image", f_image)):
        _check(name, x)
    den = abs(math.cos(math.pi * f_image * tau_s))
    if den < 1e-9:
        raise ValueError("the image is nulled exactly: the gain is unbounded")
    return 20 * math.log10(abs(math.cos(math.pi * f_tone * tau_s)) / den)


def tau_of_duty(duty, f_clk=40e6):
    """tau of a clock high for duty of its period: bank B takes a word on the fall and bank A
    the same word on the next rise, so the copies lie the low phase apart."""
    if not 0 < duty < 1:
        raise ValueError(f"duty must lie between 0 and 1, got {duty!r}")
    return (1 - duty) / f_clk


def harmonics(time, wave, start, stop, f_tone, orders, samples=SAMPLES):
    """{order: complex amplitude} of harmonics of f_tone over the window from start to stop,
    which holds a whole number of the tone's periods, from the wave resampled uniformly."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape:
        raise SpectrumError("time and wave must be one-dimensional and of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SpectrumError("the trace holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SpectrumError("time runs backwards in the trace")
    periods = (stop - start) * f_tone
    if not round(periods) >= 1 or abs(periods - round(periods)) > PERIOD_TOLERANCE * periods:
        raise SpectrumError(f"the window of {(stop - start) * 1e9:.4g} ns holds {periods:.6g} periods of the "
                            f"tone: a DFT needs a whole number")
    if len(time) == 0 or time[0] > start or time[-1] < stop - PERIOD_TOLERANCE * (stop - start):
        found = f"{time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns" if len(time) else "nothing"
        raise SpectrumError(f"the trace runs from {found}, short of the window {start * 1e9:.4g} to "
                            f"{stop * 1e9:.4g} ns")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_POINTS:
        raise SpectrumError(f"the window holds {inside} points of the trace, expected at least {MIN_POINTS}")
    cycles = round(periods)
    if max(orders) * cycles >= samples / 2:
        raise SpectrumError(f"harmonic {max(orders)} lies above half of {samples} samples")
    uniform = start + (stop - start) * np.arange(samples) / samples
    bins = np.fft.rfft(np.interp(uniform, time, wave)) * 2 / samples
    return {order: bins[order * cycles] for order in orders}


def image_dbc(time, wave, start, stop, f_tone=5e6, f_image=35e6):
    """Level of the image against the tone over one window, dBc."""
    order = f_image / f_tone
    if abs(order - round(order)) > PERIOD_TOLERANCE * order:
        raise SpectrumError(f"the image at {f_image:g} Hz is no harmonic of the tone at {f_tone:g} Hz")
    found = harmonics(time, wave, start, stop, f_tone, [1, round(order)])
    tone, image = abs(found[1]), abs(found[round(order)])
    if tone == 0 or image == 0:
        raise SpectrumError(f"the {'tone' if tone == 0 else 'image'} is exactly zero in the window")
    return 20 * math.log10(image / tone)


def main(argv=None):
    ap = argparse.ArgumentParser(description="Sinc theory of the DAC's image")
    ap.add_argument("--tau-ns", type=float, action="append", default=[])
    ap.add_argument("--duty", type=float, action="append", default=[])
    args = ap.parse_args(argv)
    print(f"ZOH image at 35 MHz of a 5 MHz tone, 40 MHz clock: {zoh_image_dbc():.1f} dBc")
    for duty in args.duty:
        tau = tau_of_duty(duty)
        print(f"CLK high {100 * duty:g} %: tau {tau * 1e9:.2f} ns (the low phase), "
              f"image gain {interp_gain_db(tau):.2f} dB")
    for t in args.tau_ns:
        print(f"tau {t:g} ns: image gain {interp_gain_db(t * 1e-9):.2f} dB")


if __name__ == "__main__":
    main()
