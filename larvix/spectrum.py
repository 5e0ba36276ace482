"""Sinc theory of the amplitude DAC's image."""
import argparse
import math


def _check(name, x):
    if not isinstance(x, (int, float)) or not math.isfinite(x) or x <= 0:
        raise ValueError(f"{name} must be a positive finite number, got {x!r}")


def zoh_image_dbc(f_tone=5e6, f_clk=40e6):
    """Image level of a zero-order hold, dBc."""
    _check("f_tone", f_tone)
    _check("f_clk", f_clk)
    if f_tone >= f_clk / 2:
        raise ValueError("the tone must lie below half the clock")
    sinc = lambda x: math.sin(math.pi * x) / (math.pi * x)  # noqa: E731
    return 20 * math.log10(abs(sinc((f_clk - f_tone) / f_clk)) / abs(sinc(f_tone / f_clk)))


def interp_gain_db(tau_s, f_tone=5e6, f_image=35e6):
    """Image gain of 2-fold interpolation with the banks' copies tau_s apart, dB."""
    for name, x in (("tau_s", tau_s), ("f_tone", f_tone), ("f_image", f_image)):
        _check(name, x)
    den = abs(math.cos(math.pi * f_image * tau_s))
    if den < 1e-9:
        raise ValueError("the image is nulled exactly: the gain is unbounded")
    return 20 * math.log10(abs(math.cos(math.pi * f_tone * tau_s)) / den)


def tau_of_duty(duty, f_clk=40e6):
    """tau when the two copies are one clock phase apart: the shorter phase of the duty."""
    if not 0 < duty < 1:
        raise ValueError(f"duty must lie between 0 and 1, got {duty!r}")
    return min(duty, 1 - duty) / f_clk


def main(argv=None):
    ap = argparse.ArgumentParser(description="Sinc theory of the DAC's image")
    ap.add_argument("--tau-ns", type=float, action="append", default=[])
    ap.add_argument("--duty", type=float, action="append", default=[])
    args = ap.parse_args(argv)
    print(f"ZOH image at 35 MHz of a 5 MHz tone, 40 MHz clock: {zoh_image_dbc():.1f} dBc")
    for duty in args.duty:
        tau = tau_of_duty(duty)
        print(f"duty {duty:g}: tau {tau * 1e9:.2f} ns, image gain {interp_gain_db(tau):.2f} dB")
    for t in args.tau_ns:
        print(f"tau {t:g} ns: image gain {interp_gain_db(t * 1e-9):.2f} dB")


if __name__ == "__main__":
    main()
