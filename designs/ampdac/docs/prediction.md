# The Pelgrom fit, the unit size and the prediction test

We size the DAC's unit from the kit's own mismatch models, not from a rule of thumb. A
Monte Carlo of single sg13_lv_nmos devices at the unit's bias gives the spread of their
gate voltage and drain current on a grid of sizes, and one law, Pelgrom's area term with
separate width and length terms, is fitted to it. The fitted law then picks the unit's
W and L against the rows of the specification. Last, the prediction test shows that the
same law predicts Monte Carlo of whole unit arrays, for the chosen size and for sizes far
from it, within a factor of 1.5.

Every figure on this page comes from a local run of the flow at commit 78a11ea
(2026-12-20, six cores): `make pelgrom`, `make size`, `make prediction-data`,
`signoff run signoff/ampdac.toml`, `make check-prediction` and `make prediction-sweep`, in
that order. All seeds are fixed, so each run of these commands gives the same figures.

## Single-device Monte Carlo

larvix.montecarlo writes the decks and larvix.spice runs them: one ngspice process and
one run folder a deck, one thread a process, and `.options seed=N` in every deck. The
seed must sit in the deck. `set rndseed` does not reach the kit's agauss draws, and with
the seed in the deck, `reset` or `mc_source` in the same process draws the same sample
again. So every sample is a deck of its own.

| Setting | Value |
|---|---|
| Corner | mos_tt_mismatch, 27 C |
| Bias | Vgs 0.55 V (the RF bias), Vds 0.43 V (the CS drain of the unit at tt and 1.08 V) |
| Grid | W 0.3, 1, 3 and 9 um times L 0.15, 0.5 and 1.5 um: WL 0.045 to 13.5 um2, W/L 0.2 to 60 |
| Devices | sg13_lv_nmos, and sg13_lv_pmos mirrored to negative voltages for the charge pump |
| Samples | 200 seeds (1 to 200), each one deck that holds every size of both devices |

Each deck holds two instances of every size. One sits at the fixed gate voltage and gives
the drain current. The other is held at the size's nominal current by an F source that
feeds its own drain current back into its gate node, and gives the gate voltage at
constant current. A `.nodeset` at the bias starts that loop on the right solution: the
pmos loop otherwise settled at a gate of -7.8e7 V in a probe. Every sample checks that
each loop holds its current within 1e-4, and the run fails otherwise. A nominal deck
(mos_tt) gives each size's current and gm/ID first.

The grid spans W/L as well as WL on purpose. At one aspect ratio the dW and dL terms
scale as 1/(WL) like the area term, and a refit under a wrong area law would absorb the
error (case DR7 of the review table).

## The law and its fit

larvix.pelgrom holds the one law that the fit, the sizing and the prediction share:

    sigma(W, L) = sqrt( (A / sqrt(W L))^2 + (s_W / W)^2 + (s_L / L)^2 )

with W and L in um. We fit it twice, by least squares on log(fit / Monte Carlo) with all
three terms at least zero:

- to sigma(dVgs) at constant current, which gives A_VT;
- to sigma(dI/I) at constant gate voltage, divided by each size's own gm/ID.

The second fit needs the gm/ID. At the unit's gate voltage the kit's gm/ID runs from
5.8 /V at L 1.5 um to 12.1 /V at L 0.15 um, and a single current coefficient over the
grid left residuals from 0.64 to 1.41 in a scratch fit. Referred to the gate, both fits
stay within 10 %.

| W (um) | L (um) | WL (um2) | gm/ID (1/V) | sigma(dVgs) (mV) | gate fit / MC | sigma(dI/I) (%) | current fit / MC |
|---|---|---|---|---|---|---|---|
| 0.3 | 0.15 | 0.045 | 12.09 | 18.908 | 0.985 | 21.490 | 1.060 |
| 0.3 | 0.5 | 0.15 | 7.04 | 10.512 | 0.983 | 7.337 | 1.016 |
| 0.3 | 1.5 | 0.45 | 6.13 | 6.120 | 1.018 | 4.011 | 1.001 |
| 1 | 0.15 | 0.15 | 11.72 | 10.173 | 1.006 | 12.713 | 0.953 |
| 1 | 0.5 | 0.5 | 7.19 | 5.807 | 0.962 | 4.495 | 0.905 |
| 1 | 1.5 | 1.5 | 6.29 | 3.366 | 0.969 | 2.107 | 0.996 |
| 3 | 0.15 | 0.45 | 11.20 | 5.997 | 1.006 | 6.854 | 0.997 |
| 3 | 0.5 | 1.5 | 6.99 | 3.294 | 0.981 | 2.249 | 1.014 |
| 3 | 1.5 | 4.5 | 6.15 | 1.815 | 1.026 | 1.167 | 0.993 |
| 9 | 0.15 | 1.35 | 10.42 | 3.775 | 0.982 | 3.999 | 0.981 |
| 9 | 0.5 | 4.5 | 6.54 | 1.824 | 1.043 | 1.174 | 1.071 |
| 9 | 1.5 | 13.5 | 5.80 | 1.032 | 1.044 | 0.616 | 1.024 |

| Fit of sg13_lv_nmos | A (mV um) | s_W (mV um) | s_L (mV um) | fit / MC |
|---|---|---|---|---|
| sigma(dVgs) | 3.907 | 0.663 | 0.233 | 0.962 to 1.044 |
| sigma(dI/I) / gm/ID | 3.937 | 0.870 | 0.246 | 0.905 to 1.071 |

The fitted A_VT is 3.907 mV um against the kit's `sg13g2_lv_nmos_delvto_mm` of
3.900 mV um, a ratio of 1.002. `make pelgrom` fails when the two are more than 15 %
apart. The fitted A_VT also holds the current factor's share, A_beta / (gm/ID) =
0.5 % um / 7 /V = 0.71 mV um in quadrature, which adds 1.6 % at the unit's gm/ID. The
width and length terms agree with the kit's dW of 4 nm and dL of 2 nm referred to the
gate, 4 nm / 7 /V = 0.57 mV um and 2 nm / 7 /V = 0.29 mV um. The pmos fit gives A_VT
2.221 mV um against the kit's 2.200 mV um (ratio 1.010), with residuals from 0.906 to
1.104.

## The unit size

larvix.sizing (`make size`) takes the current source along W/L = 1.0/0.6, the aspect
ratio the matrix was drawn for, so the unit current, its headroom and the VSS and OUT
budgets stay where they were while the area grows. For each scale from 0.80 to 2.00 in
steps of 0.05 it runs the unit's operating points at every corner, at 1.08 V and at the
corner's own supply, and takes sigma_u as the unit's gm/ID at tt and 1.08 V times the law
of the current fit. It keeps the smallest size that meets every row:

| Row | Rule | Chosen unit, W 1.15 / L 0.69 um |
|---|---|---|
| DNL | 4 sigma of the worst step, sigma_u x sqrt(31/2), within 0.5 LSB | 4.15 sigma |
| Monotonic | 6 sigma of the same step within 1 LSB | 8.29 sigma |
| INL | 3 sigma at mid code plus the IR term of 40 mOhm of shared VSS at ff, within 1 LSB | 0.806 LSB |
| Headroom | CS and switch margins at 1.08 V at every corner, at least 0.05 V | 0.176 V and 0.431 V |
| Unit current | at most 40 uA at every corner's own supply | 32.41 uA (ff, 1.32 V) |
| Area | core area, a hand estimate from the unit frame, at most 20000 um2 | 11573 um2 |

The INL rule takes the endpoint INL at mid code as sqrt(255 x 255 / 510) / 2 = 5.646
sigma_u LSB. In tests/test_prediction.py 400 numpy arrays of ideal units with 3 % spread
give 1.07 times that at code 128. The next size down, W 1.1 / L 0.66 um, misses the DNL
row at 3.94 sigma. The chosen
unit has gm/ID 6.810 /V and sigma_u = 6.810 x sqrt(3.937^2 / 0.7935 + (0.870 / 1.15)^2 +
(0.246 / 0.69)^2) mV = 3.063 %. The kit's closed form at the same size and gm/ID,
sqrt((gm/ID x A_VT)^2 + A_beta^2) / sqrt(W L) with the kit's dW and dL terms, gives 3.068 %.
`make size` fails when the two are more than a factor 1.5 apart. The switch takes the
CS width at the kit's minimum length, 0.13 um. The drawn core is 11537 um2, against the
sizing's estimate of 11573 um2.

The first cut assumed gm/ID = 6 /V and chose W 1.0 / L 0.6 um. At its real gm/ID of
6.97 /V its sigma_u is 3.6 % and its DNL 3.5 sigma, so the unit grew (case SZ1 of the
review table).

## The prediction test

`make check-prediction` (larvix.prediction) sets the law's predictions beside Monte Carlo
of four DAC arrays at schematic level. Each array is both matrices' 510 active units of
one size, with the switch at the CS width and 0.13 um, OUT at 1.08 V and RF at 0.55 V.

| Array | CS W/L (um) | WL (um2) | Why |
|---|---|---|---|
| narrow | 0.25/0.51 | 0.1275 | W/L 0.49 |
| wide | 0.8/0.16 | 0.128 | W/L 5, at the WL of narrow |
| chosen | 1.15/0.69 | 0.7935 | the unit of sizing.json |
| large | 2.65/1.59 | 4.213 | 33 times the WL of narrow |

An array sample is one `.op` deck with every control line at vdd and every unit's drain on
its own 0 V source from OUT. While OUT and VSS are ideal, each code's current is a sum of
unit currents, so numpy builds the 256-code curve of each sample from one operating point.
There are 40 samples an array, seeds 1001 to 1040. The pairs are:

- the unit's sigma(I)/I, predicted as the array's gm/ID times the law, beside the spread of
  all 20400 unit currents of the array;
- the DNL spread at the 15 segment carries (code 16 k), predicted as sigma_u x sqrt(31/2),
  beside the standard deviation of the 600 carry DNLs of the 40 samples;
- once, the fitted A times the chosen unit's gm/ID beside the kit's delvto times the same
  gm/ID.

A pair more than a factor 1.5 apart either way fails and prints "prediction".

| Array | W/L (um) | gm/ID (1/V) | Pair | Predicted | Monte Carlo | Ratio |
|---|---|---|---|---|---|---|
| chosen | 1.15/0.69 | 6.81 | A x gm/ID (mV um /V) | 26.81 | 26.56 | 1.010 |
| narrow | 0.25/0.51 | 6.95 | unit sigma(I)/I (%) | 8.038 | 7.678 | 1.047 |
| narrow | 0.25/0.51 | 6.95 | carry DNL spread (LSB) | 0.3165 | 0.2718 | 1.164 |
| wide | 0.8/0.16 | 11.22 | unit sigma(I)/I (%) | 12.52 | 11.98 | 1.046 |
| wide | 0.8/0.16 | 11.22 | carry DNL spread (LSB) | 0.4931 | 0.4307 | 1.145 |
| large | 2.65/1.59 | 6.13 | unit sigma(I)/I (%) | 1.196 | 1.202 | 0.995 |
| large | 2.65/1.59 | 6.13 | carry DNL spread (LSB) | 0.04708 | 0.04271 | 1.103 |
| chosen | 1.15/0.69 | 6.81 | unit sigma(I)/I (%) | 3.063 | 3.017 | 1.016 |
| chosen | 1.15/0.69 | 6.81 | carry DNL spread (LSB) | 0.1206 | 0.1069 | 1.128 |
| chosen, extracted core | 1.15/0.69 | 6.81 | carry DNL spread (LSB), 40 sign-off samples | 0.1206 | 0.1271 | 0.949 |

Every pair holds. The last row reads the 40 mismatch samples of the extracted core that
`signoff run` simulates for the monotonic row (tt, 1.08 V, signoff's own seeds), where a
whole sign-off run is there. The four schematic-level arrays read 10 to 16 % below their
predicted DNL spread together, because they share seeds 1001 to 1040 and every carry of
a sample shares its 15 binary units. In a numpy Monte Carlo of 200 sets of 40 ideal
arrays (a scratch script over larvix.prediction's curve, run beside commit 26c1e03 and not
committed), the ratio of the measured spread to sqrt(31/2) sigma_u had a mean of 0.993 and a
standard deviation of 0.058, and 5 % of the sets fell below 0.89. tests/test_prediction.py
checks the closed form against 400 numpy arrays within 5 %.

### The sum of units against a full sweep

The `.op` sum is exact only while OUT and VSS are ideal. `make prediction-sweep` runs the
chosen array's sample 1001 once more as a 256-code `.dc`, with the same instances in the
same order and the same seed, the code decoded onto the control lines by B-sources. The
summed currents and the sweep are at most 3.7e-4 LSB apart (the off switches' leakage),
and the DNL into code 128 is 0.066528 LSB from the sum against 0.066607 LSB from the
sweep. tests/test_prediction.py keeps that sample's unit currents and its sweep as test
data (tests/data, written by `python -m larvix.prediction sweep --keep`).

### The planted fault

tests/faults/pelgrom_area_not_root.patch is a deliberate test bug: the shared law divides
A by W L in place of sqrt(W L). signoff's faults check applies it to a copy and runs
`make check-prediction`, which judges the committed sizing.json and never re-sizes. In the
sign-off run at 78a11ea the refit under the fault gave A_VT 0.772 mV um, and the A pair
fell to 0.183 (4.87 against 26.56 mV um /V), so the check failed and printed
"prediction". In `make check-prediction` on a scratch copy of the tree with the patch
applied, made just before commit 26c1e03 with the same Monte Carlo, the other pairs stayed
between 0.72 and 1.46, so the A pair is what catches this fault. A pass prints no
"prediction" at all, not even in make's echo of the command, because the faults check
reads that word as the catch.

## Cost

The decks are cheap to solve and dear to read. ngspice spends about 4 s of each array
sample on the kit's subcircuit expansion, because every sg13_lv_nmos instance carries its
own copy of the model cards, and the `.op` itself takes under 0.2 s. The figures below
are the run folders' wall times in the local run at 78a11ea, on six cores shared with a
CI run on two others.

| Batch | Runs | Core-minutes |
|---|---|---|
| devices (200 seeds and the nominal deck) | 201 | 1.2 |
| narrow, wide, large, chosen (40 samples and the nominal deck each) | 4 x 41 | 3.0, 3.1, 3.0, 2.9 |

That is 13.2 core-minutes in all, against about 5 in the plan's table. In .ci/run on a
clean clone of 022c9d9 held to two cores the same runs took 1.2 and 2.8 to 3.2 core-minutes,
13.0 in all. The four arrays are
the fewest that the test allows (a WL span of 30 times, an equal-WL pair at W/L 0.5 and 5,
and the chosen unit), and 40 samples each is the test's own count, so we pay it.
`make test` builds this Monte Carlo before `signoff run`, so the faults check's copies find
it built and only refit, in about 2 s. The budget table of `make test` counts these runs
beside signoff's benches.
