# ampdac_core: the two-matrix core and its static linearity

The core holds two copies of the matrix `ampdac_array` ("ampdac_array: the 16x16 matrix").
Matrix B is matrix A mirrored about the core's vertical centre line, so their RF straps
abut on that line and form one shared RF strap, and each bank's control pins sit at the
outer end of its own bottom channel. The two OUT straps climb past the VSS bar to a Metal4
bus (5 um wide) that runs across the top of the core, so RF still never crosses OUT. The
TopMetal2 bars that carry each matrix's VSS are joined over the 2.2 um gap between the
matrices. Both matrices take the same code in the static bench, so one LSB of the core is
two unit currents and full scale is 510 units.

`make layout` draws it (larvix.layout.core) and `make schematic` writes its schematic and
symbol (larvix.schematic): two `ampdac_array` instances, `xa` on bank A and `xb` on bank B.
The centre line and the place of the OUT bus are taken from the drawn matrix, so the core
follows the unit's size. The picture is made by `make pictures` from the GDS of a local
run of the flow at commit 78a11ea (make pelgrom through make matrix-parasitics,
2026-12-20, six cores).

![ampdac_core](ampdac_core.png)

## Ports

| Port | Layer | Where | What |
|---|---|---|---|
| OUT | Metal4 | bus along the top edge, label at the centre | drains of all switches of both matrices |
| RF | Metal4 | shared strap on the centre line | gates of all current sources |
| VSS | TopMetal2 | bar across both matrices near the top edge | sources, dummies, shields, substrate ties |
| A_B[0]..A_B[3] | Metal3 | left end of matrix A's bottom channel | bank A binary bits |
| A_T[1]..A_T[15] | Metal3 | left end of matrix A's bottom channel | bank A thermometer segments |
| B_B[0]..B_B[3] | Metal3 | right end of matrix B's bottom channel | bank B binary bits |
| B_T[1]..B_T[15] | Metal3 | right end of matrix B's bottom channel | bank B thermometer segments |

## Static bench

The testbench `ampdac_core_static_tb` (xschem, netlisted to a plain deck) sweeps a code
voltage from 0 to 255 in one `.dc`. Nineteen B-sources decode it onto the control nets at
`{vdd}` or 0: bit k of the binary part is floor(code / 2^k) - 2 floor(code / 2^(k+1)), and
segment s is on above code 16 s - 0.5. Each decoded net drives the pin of both banks. OUT
is held at `{vdd}`, as the RF load's DC path holds it, and RF sits at 0.55 V at every
corner. The deck saves only the current of the OUT source and writes it to
static_iout.txt, which the post script larvix.linearity reads.

| Figure | Meaning |
|---|---|
| dnl_lsb | largest abs(DNL) over the 255 steps, endpoint LSB |
| inl_lsb | largest abs(INL) against the endpoint line |
| min_step_lsb | smallest step, negative when the curve is not monotonic |
| lsb_ua | endpoint LSB, (I(255) - I(0)) / 255 |
| full_scale_ma | I(255) |
| dnl_128, worst_dnl_code, worst_inl_code | the step into code 128 and the codes of the worst |

The deck also measures the step into code 128 with ngspice's own `meas` and prints it as
dnl_128_meas. In all 45 sweeps of the local run at 78a11ea the two routes agree to within
2.3e-5 LSB (tt: -0.0024690 from the post script, -0.0024836 from `meas`), about what the
7 digits of the currents that `meas` keeps allow, so a wrong LSB or a shifted code in
either would show. tests/test_linearity.py holds the post script's own cases and this
comparison for mismatch sample 13, from the sweep and `meas` lines of the signoff run at
7fb2dab (the 1.0/0.6 um unit) that are committed with it.

signoff runs the dnl and inl rows at the five corners and the monotonic row, with the two
stretch rows dnl_mismatch and inl_mismatch, on the same 40 fixed-seed mismatch samples at
tt and 1.08 V: 45 sweeps a run.

## The extracted netlist

The static rows are judged on an RC extraction, which sees the IR drop on VSS and OUT.
signoff's own pex reduces Magic's resistor network by eliminating its inner nodes, and on
the core's VSS planes this links every cell to many others. The sparse solver then spends
most of its time in factorisation. On the 1.0/0.6 um unit at commit 7fb2dab a node of
signoff's netlist joined up to 106 resistors, and one 256-code sweep of the core at ff
took 207 s on signoff's netlist against 75 s on ours (one thread each, the deck of the
signoff run at 7fb2dab, while a CI run held two other cores). At that rate the 45 sweeps
of a run and the 5 of the fault would cost about 170 core-minutes, against CI's 120 at
most. These timings were not repeated for the resized unit.

So the core is signed off on our own extraction, which signoff accepts as the cell's
`extracted` netlist after it checks that the netlist is this circuit and holds at least
half of Magic's capacitance. larvix.layout.pex flattens the core with the top cell's labels
only and no pin shapes, runs Magic's extraction with resistance on VSS and OUT
(larvix/layout/static_rc.tcl), and writes the netlist with the schematic's port order.
RF and the control nets carry no current at DC, so their resistance cannot move a `.dc`
result, and we leave it out. `make layout` makes the netlist, so a fault's build remakes
it too. The capacitance is all there (2648 fF, ampdac_core.wiring_fF, in the local run at
78a11ea).

We compared the two netlists once, on the 1.0/0.6 um unit at commit 7fb2dab, with the same
deck at ff_1v32_m40. The comparison was not repeated for the resized unit.

| Figure at ff, 1.0/0.6 um unit | own extraction (signoff run at 7fb2dab) | signoff's extraction of the core |
|---|---|---|
| dnl_lsb | 0.00392 | 0.00392 |
| inl_lsb | 0.10105 | 0.10107 |
| full_scale_ma | 15.31692 | 15.31692 |
| largest difference of I(code) | 0.0001 LSB | |
| shared VSS resistance (larvix.parasitics) | 11.24 mOhm | 11.25 mOhm |

The first own extraction, on the same unit, kept the kit's pin shapes, and Magic's VSS
network then gave 12.6 mOhm and 9 % more INL at ff. Without them the two extractions
agree.

## Results

Figures of the core of W 1.15 / L 0.69 um units from `signoff run signoff/ampdac.toml` in
the local run at 78a11ea, tabled by `python -m larvix.staticplot` on that run's static
folder (build/signoff/ampdac/spec/static), which also draws the two pictures below.

| Corner | dnl_lsb | inl_lsb | min_step_lsb | lsb_ua | full_scale_ma |
|---|---|---|---|---|---|
| tt | 0.0027 | 0.0753 | 0.9973 | 42.04 | 10.721 |
| ss_1v08_125 | 0.0017 | 0.0534 | 0.9983 | 28.81 | 7.345 |
| ff_1v32_m40 | 0.0042 | 0.1067 | 0.9958 | 64.60 | 16.472 |
| sf_1v08_27 | 0.0023 | 0.0672 | 0.9977 | 33.39 | 8.514 |
| fs_1v08_27 | 0.0030 | 0.0862 | 0.9970 | 48.84 | 12.454 |

| 40 mismatch samples at tt, 1.08 V | worst | mean |
|---|---|---|
| dnl_lsb | 0.431 (sample 20) | 0.233 |
| inl_lsb | 0.503 (sample 15) | 0.311 |
| min_step_lsb | 0.569 (sample 20) | 0.831 |

All binding rows hold: dnl (at most 0.5 LSB) and inl (at most 1 LSB) at every corner,
monotonic in all 40 samples, and the core's area of 11537 um2 (152.30 x 75.75 um) against
its row. The stretch rows dnl_mismatch and inl_mismatch hold in every sample. Without
mismatch the curve bows by the IR drop on VSS, largest at ff where the current is largest,
and the DNL dips by up to 0.004 LSB where a segment takes over from the binary bits.

![DNL and INL against code](static_dnl_inl.png)

![mismatch samples](static_samples.png)

The worst DNL step, where 15 binary units of each matrix turn off and a segment turns on,
has a sigma of 0.1206 LSB in the sizing from the fitted law. Its largest value over the
40 samples, 0.431 LSB (sample 20, the step into code 192), is 3.6 of those sigmas, and the
mean of the worst over all steps is 0.23 LSB. The spread of these steps over the same 40
samples is set beside the fitted law in "The Pelgrom fit, the unit size and the prediction
test", section "The prediction test".

## IR check

`make ir-check` sets the INL that the shared VSS resistance predicts beside the extracted
run at ff. The shared resistance is the mean transfer resistance between two different
current sources of the core, from larvix.parasitics on the core's netlist; gm/ID comes
from the unit bench at the same corner, and I_FS from the static run.

| Corner | shared VSS R | gm/ID | I_FS | hand INL, 63.75 gm/ID I_FS R | extracted INL | ratio |
|---|---|---|---|---|---|---|
| ff_1v32_m40 | 11.25 mOhm | 6.82 /V | 16.472 mA | 0.081 LSB | 0.107 LSB | 1.32 |

The table is from `make ir-check` in the local run at 78a11ea. The two agree within the
factor of 2 that the check asks, and the extracted bow is a third larger. The hand figure
uses one mean resistance for every source, while the farthest sources see up to
11.6 mOhm, and it leaves out OUT, whose shared resistance of 2.36 ohm lowers the switches'
drains by about 39 mV at ff full scale (both resistances from larvix.parasitics on the
same netlist). Neither part was separated in a run of its own.

## Planted fault

tests/faults/halve_msb_segment.patch (a deliberate test bug) draws the current sources of
segment T8 at half their width, in the schematic and the layout alike, so LVS still
passes. Its build is `make layout`, which remakes the schematic netlists, the GDS and the
core's extraction. In signoff's faults check of the local run at 78a11ea the dnl row
fails at every corner, with 8.11 to 8.44 LSB at code 128.

## Run times

Simulation time from `python -m larvix.budget` in three runs. Two were made on the
1.0/0.6 um unit: at the end of `make test` in .ci/run on a clean clone of commit e80536f
held to two cores, and after the signoff run at 7fb2dab on 8 cores. The third is the
local run at 78a11ea on six cores, of the resized unit, which also counts the Monte Carlo
of the prediction test. Each run is one ngspice thread, so its wall time is its core time.

| Where | Bench | Runs | Points | Core-minutes, e80536f, 2 cores | Core-minutes, 7fb2dab, 8 cores | Core-minutes, 78a11ea, 6 cores |
|---|---|---|---|---|---|---|
| spec | static | 45 | 11520 | 55.0 | 65.5 | 73.5 |
| spec | unit | 10 | 10 | 0.0 | 0.1 | 0.1 |
| faults (halve_msb_segment) | static | 5 | 1280 | 7.6 | 6.4 | 9.1 |
| montecarlo (prediction test) | devices and four arrays | 365 | 365 | | | 13.2 |
| total | | | | 62.6 | 71.9 | 95.9 |

With the block and its settle bench, on a clean clone of commit c805b1b held to two cores,
.ci/run took 3217 s: the static bench's 45 runs 40.8 core-minutes, the halve_msb_segment
fault's 5 static runs 7.7, and 92.4 in all with the settle bench's 26.1 ("ampdac: the
amplitude DAC block", section Budget). There a sweep took about 54 s.

On a clean clone of commit 022c9d9, whose static deck carries `.options rshunt=1e12` (see
A cheaper deck below), .ci/run held to two cores gave static 45 runs 47.6, the
halve_msb_segment fault's 5 static runs 8.4, unit 0.1 and the prediction's Monte Carlo 13.0
core-minutes, 69.0 in all. Its spec check took 1502 s and its faults check 363 s, and the
whole .ci/run 2358 s, 78.6 core-minutes of the two cores. The same .ci/run at 81efdf9,
without rshunt, took 3247 s, with static 45 runs at 70.0 core-minutes.

The plan is 80 core-minutes for all of CI, and 120 at most. larvix.budget marks the local
run's 95.9 core-minutes as over the plan. Its runs shared six cores and took longer each
than on two (98 s a static sweep), so the figure does not stand for a CI run on two
cores. The CI runs above do. On the 1.0/0.6 um unit, on two
cores, a sweep of the core took about 73 s (2060 Newton iterations, about 8 at each code,
with the KLU solver), and eight runs side by side took longer each. The whole .ci/run at
e80536f took 2154 s on the two cores, 71.8 core-minutes, of which the spec check took
1727 s and the faults check 355 s.

## A cheaper deck

On the extracted core ngspice spends most of a sweep in KLU's reorder and factor.
`.options rshunt=1e12` puts 1 pA/V from every node to ground, which leaves the factor far
less work. We took the static deck of the local sign-off run at 78a11ea at the five
corners and at mismatch samples 1 and 2, and ran each twice, as signoff wrote it and with
the option added, all fourteen side by side on six cores. The runs without the option gave
signoff's own curves to the last digit.

| Run | Sweep without (s) | Sweep with (s) | Largest curve difference (LSB) | Largest change of dnl, inl or min step (LSB) |
|---|---|---|---|---|
| tt | 92.5 | 57.5 | 3.9e-5 | 2.0e-7 |
| ss_1v08_125 | 94.0 | 48.8 | 5.1e-5 | 4.2e-8 |
| ff_1v32_m40 | 100.8 | 65.3 | 2.8e-5 | 9.7e-8 |
| sf_1v08_27 | 102.3 | 60.7 | 4.3e-5 | 2.1e-7 |
| fs_1v08_27 | 91.1 | 63.0 | 3.0e-5 | 8.1e-8 |
| tt, 1.08 V, sample 1 | 94.5 | 53.1 | 3.5e-5 | 1.2e-7 |
| tt, 1.08 V, sample 2 | 93.8 | 61.4 | 3.5e-5 | 1.7e-7 |

The curves agree within 5.1e-5 LSB, against the 1e-4 LSB we allow such a lever, and the
rows' figures within 2.1e-7 LSB. A sweep takes 0.62 of its time. The static bench carries
the option from the commit that adds this section. The figures of the other sections come
from runs without it.
