# Larvix: the project's review table

Each finding of the design review of the Larvix plan (findings DR1 to DR10 and "Also
seen"), and each case of the second review of the plan, with the test or run that covers
it today, or "open" and the part of the work that will cover it. A row says only what is
true of the repository as it stands; "signoff run" means `signoff run
signoff/ampdac.toml` as run by `make test` in CI.

## First review: DR1 to DR10

| finding | what covers it today | status |
|---|---|---|
| DR1 VSS IR drop lands in INL at ff | The unit leaves room for the VSS stack: a via stack Metal1 to Metal5 in every cell, with a Metal5 pad that holds a TopVia1; drc of ampdac_unit and ampdac_unit_tile in signoff run. The unit_current row (at most 40 uA, so 512 units stay within the 20.5 mA that VSS and OUT are sized for) in signoff run. | open: the TopMetal1/TopMetal2 plane and its resistance come with the matrix; the IR term in the INL budget and the hand INL beside the extracted static run at ff come with the core |
| DR2 one testbench for signoff and CACE | The unit bench is drawn once, in signoff's form (fed from {vdd}; tests/test_schematic.py checks the deck). | open: the CACE template target and its same-figure test come with the datasheet (views:cace) |
| DR3 the Verilog-A model before the sign-off that judges it | nothing yet | open: the model, its table from the extracted core, and the ramp bench (views:veriloga, ampdac:spec:model_ramp) |
| DR4 transient benches overrun CI | The unit bench is one `.op` per corner; .ci/run prints its own wall time (45 s held to two cores on a clean clone of commit 1ee5b1a). | open: per-bench point counts, wall times and core-minutes come with the core's static bench |
| DR5 image margin is the bank-to-bank delay | larvix.spectrum holds the theory printed beside the image bench; tests/test_spectrum.py checks it against the plan's 14.0, 11.9 and 9.7 dB. | open: the block, its banks and the image bench |
| DR6 settling in INTERP = 1 timed to the final value | nothing yet | open: settling.py and the settle bench come with the block |
| DR7 the A/(WL) fault absorbed by the refit | nothing yet | open: the Pelgrom fit over W/L spanning 30x and the prediction test (larvix:pelgrom, larvix:prediction) |
| DR8 fixed seeds do not reach the kit's draws | signoff supplies the seed of its own mismatch runs; the unit bench draws no mismatch. | open: spice.py with `.options seed=N` and its tests come with the Pelgrom fit |
| DR9 the 2.45 GHz bench times out | nothing yet | open: the rf bench (stretch rows pout_2g45 and ampm) |
| DR10 the prediction test's array Monte Carlo costs hours | nothing yet | open: the prediction test (larvix:prediction) |
| Also seen: a bare array of PCells breaks LU.b | Every unit draws its own ptap1 tie; drc of ampdac_unit_tile (nine units flipped as in the matrix) passes LU.b in signoff run. | covered for the unit; the matrix inherits it |

## Second review of the plan

Two cases, found by reading the plan and the specification. Neither part is built yet, so
each case stands as a rule for the part that will cover it and as a reason on
signoff/pending.

1. **The ramp row sees only codes 120 to 136 of the block.** In that window only segment
   T8 switches (it turns on at code 128), so a block whose thermometer lines are swapped
   (for example T13 wired to the decoder's T12 output in schematic and layout alike)
   passes LVS and every other row. The case holds for the plan. Rule for the ramp bench:
   run the extracted block over the full code range, at least both sides of each of the
   15 segment boundaries (0, 15, 16, 31, 32, ..., 255), and compare the absolute current
   with the model. Pending under ampdac:spec:model_ramp.
2. **The image gain depends on the clock's duty cycle.** The banks take opposite edges,
   so tau is one phase of the user's clock plus internal skew. The plan's own formula,
   evaluated by `python -m larvix.spectrum --duty 0.45 --tau-ns 10.95`: a 45/55 clock
   gives tau = 11.25 ns and 9.56 dB; with 0.3 ns of internal skew, 8.78 dB; the row asks
   for 10 dB. The case holds for the plan (a calculation of the plan's formula, not a
   simulation of the block, which does not exist yet). Rule for the block and its
   datasheet: state the permitted CLK duty cycle, include it in the tau budget, and run
   the image bench at the duty limit that shortens tau. Pending under ampdac:spec:image.
