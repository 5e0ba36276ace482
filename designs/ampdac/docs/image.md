# The DAC's image: sinc theory

The amplitude DAC holds each code for one period of its 40 MHz code clock, so a 5 MHz tone
leaves an image at 35 MHz. The block reduces that image with 2-fold interpolation, in which
two matrices take the same code a delay tau apart. larvix.spectrum holds the theory of
both cases, and every figure on this page is a formula evaluated by that module. The image
bench measures the block against it after extraction ("ampdac: the amplitude DAC block",
section Image bench), and its post script prints this theory at the tau it measures.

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

Bank A takes each word on the rising edge of CLK. With INTERP high bank B takes it on the
falling edge before, because the input register has held it since the last rising edge.
Matrix B's copy therefore leads matrix A's by the clock's low phase, moved by any skew
between the two paths: tau = (1 - duty) / f_clk for a clock that is high for the fraction
duty of its period. The gain rises with tau up to the image's null at 1 / (2 x 35 MHz) =
14.29 ns, so a clock that is high for longer than half its period is the worse end of a
range. A 55 % clock gives tau = 11.25 ns and 9.56 dB, and 0.3 ns of skew shortens tau to
10.95 ns and 8.78 dB, below the row. The block therefore accepts 49 to 51 %, and the image
bench runs at 51 % (case SR2 of the review table, doc/design_review.rst).

| Case | tau (ns) | image gain (dB) |
|---|---|---|
| clock high 49 % | 12.75 | 15.32 |
| clock high 51 % | 12.25 | 12.91 |
| clock high 51 %, 0.3 ns of skew | 11.95 | 11.75 |
| clock high 55 % | 11.25 | 9.56 |
| clock high 55 %, 0.3 ns of skew | 10.95 | 8.78 |

These were printed by `python -m larvix.spectrum --duty 0.49 --duty 0.51 --duty 0.55
--tau-ns 11.95 --tau-ns 10.95` at commit 4db03a3. Until this bench was built the page took tau as the
clock's shorter phase, which made 45 % and 55 % alike; a 45 % clock in fact gives 13.75 ns
and 24.4 dB. tests/test_spectrum.py holds the module to the figures on this page.
