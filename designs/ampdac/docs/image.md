# The DAC's image: sinc theory

The amplitude DAC holds each code for one period of its 40 MHz code clock, so a 5 MHz tone
leaves an image at 35 MHz. The block reduces that image with 2-fold interpolation, in which
two matrices take the same code a delay tau apart. larvix.spectrum holds the theory of
both cases. The image bench will print it beside its measurement, but the block and its
bench are not built yet, so every figure on this page is a formula evaluated by the module
and none comes from a simulation.

## Zero-order hold

A zero-order hold at f_clk shapes its output with sinc(f / f_clk), where
sinc(x) = sin(pi x) / (pi x). The image of a tone at f_tone sits at
f_image = f_clk - f_tone, at the level

    20 log10(|sinc(f_image / f_clk)| / |sinc(f_tone / f_clk)|) dBc

For a 5 MHz tone at a 40 MHz clock this is -16.9 dBc.

## 2-fold interpolation

When the two matrices' copies of one code are tau apart, their sum multiplies each
component at f by |cos(pi f tau)|. The image then drops against the tone by the image gain

    20 log10(|cos(pi f_tone tau)| / |cos(pi f_image tau)|) dB

At tau = T/2 = 12.5 ns this is 20 log10(cos(pi/16) / sin(pi/16)), about 14.0 dB. The image
row of the specification asks for at least 10 dB, so the two clock paths must be matched
and the delay kept close to T/2 (the Larvix architecture, section 4). A shorter tau costs
gain quickly:

| tau (ns) | image gain (dB) |
|---|---|
| 12.5 | 14.03 |
| 12.0 | 11.93 |
| 11.3 | 9.69 |

These figures and the -16.9 dBc above were printed by
`python -m larvix.spectrum --tau-ns 12.5 --tau-ns 12.0 --tau-ns 11.3` at commit d4d93a0.

## Duty cycle

The banks take opposite edges of the clock, so tau is the shorter phase of the clock,
moved by any internal skew. Without skew, tau = min(duty, 1 - duty) / f_clk, and a 45/55
clock gives tau = 11.25 ns and 9.56 dB. With 0.3 ns of skew that shortens tau further,
tau = 10.95 ns and the gain falls to 8.78 dB, below the row. The block's datasheet must
therefore state the permitted duty cycle, and the image bench must run at the duty limit
that shortens tau (case SR2 of the review table, doc/design_review.rst).

| case | tau (ns) | image gain (dB) |
|---|---|---|
| 45/55 or 55/45 clock | 11.25 | 9.56 |
| 45/55 clock and 0.3 ns of skew | 10.95 | 8.78 |

These were printed by `python -m larvix.spectrum --duty 0.45 --duty 0.55 --tau-ns 10.95`
at commit d4d93a0. tests/test_spectrum.py holds the module to the figures on this page.
