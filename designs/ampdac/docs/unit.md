# ampdac_unit: the DAC's unit cell

The unit cell of the amplitude DAC (pins OUT SW RF VSS): a current source (CS) and a
switch, both `sg13_lv_nmos`, each one SG13_dev `nmos` PCell with no `m`. The switch is
stacked on the CS drain: the two PCells abut so that the CS drain and the switch source
share one diffusion and one contact column (net `mid`).

## Size

`make size` (larvix.sizing, the closed form of the Larvix architecture, section 4) gives
CS W/L = 1.0/0.6 um and switch W/L = 1.0/0.13 um, from the kit's lv NMOS parameters
(delvto 3.9 mV um, factuo 0.5 % um, dW 4 nm, dL 2 nm) at an assumed gm/ID of 6 /V:
sigma_u = 3.133 %, worst DNL step sigma 0.123 LSB, so |DNL| <= 0.5 LSB at 4.05 sigma and
monotonicity at 8.1 sigma. The arithmetic is printed by `make size`; the result is
designs/ampdac/sizing.json. The Monte Carlo fit replaces the assumed gm/ID later; the
unit bench below measures 6.2 to 7.6 /V.

## Layout

Drawn by larvix/layout/unit.py with klayout.db. Frame 3.30 x 3.00 um (9.90 um2, as `make layout` prints it); the
layout's bounding box is 9.99 um2, as `signoff run` reports it (the tie's pSD reaches
0.03 um past the left edge, where the neighbour flipped in x shares it).

- RF: the lower half of a 0.72 um Metal2 line along the bottom edge; OUT: the upper half
  of a 0.60 um Metal2 line along the top edge. A row flipped in y shares each line.
- VSS: a ptap1 tie beside the CS source, a Metal1 strap, and a via stack Metal1 to Metal5
  at the left edge (pads 0.80 x 0.62 um). The Metal5 pad holds a TopVia1 (0.42 um with
  0.1 um enclosure) up to the TopMetal1/TopMetal2 plane of design review DR1, which the
  matrix draws.
- OUT: a Metal2 strap from the switch drain to the OUT line, at the right edge, so that a
  column flipped in x shares it.
- SW: gate pad, Metal1, Via1, Metal2, Via2 and a Metal3 pad where a control line lands.

![ampdac_unit](ampdac_unit.png)

`ampdac_unit_tile` is nine units flipped in x and y as the matrix will place them, with
Metal3 straps that join its RF lines and its OUT lines at its right edge, a TopVia1 on
every unit's Metal5 pad and a TopMetal1 plane over all of them (the plane of design
review DR1, without its TopMetal2 half). It exists to prove the tiling: every shared edge
(VSS column, OUT strap, RF line, OUT line) occurs in it, and the stack up to the plane
fits every unit.

![ampdac_unit_tile](ampdac_unit_tile.png)

Both pictures are made by `make pictures` (larvix.layout.picture) from the GDS of
`make layout`.

## Sign-off

The run that made every figure below: `.ci/run` (which calls `make test`, then
`signoff run signoff/ampdac.toml`) on a clean clone of commit 1ee5b1a, 2026-12-19. It
passed drc, lvs and pex ("rc") for ampdac_unit (wiring 1.77 fF) and for ampdac_unit_tile
(18 devices and 12 ports match). The run ended in SIGNOFF OPEN: the matrix, core and
block are not drawn yet and stand on signoff/pending with their reasons.

## Unit bench

designs/ampdac/xschem/ampdac_unit_tb.sch, netlisted by xschem to
designs/ampdac/netlist/ampdac_unit_tb.spice. OUT and SW at {vdd}; RF at 0.55 V at every
corner (the RF driver's DC level). One `.op`; the deck prints `unit_ua`, and its post
script (larvix.unitbench) reads ngspice's `show` table and prints the saturation margins
Vds - Vdsat (PSP's `vdss`) of both devices. Extraction renumbers the devices, so the post
script tells them apart by drawn length. Figures from the same run, on the RC-extracted
unit:

| corner | vdd (V) | unit current (uA) | CS margin (V) | switch margin (V) | CS gm/ID (1/V) |
|---|---|---|---|---|---|
| tt | 1.20 | 19.58 | 0.292 | 0.475 | 6.91 |
| ss_1v08_125 | 1.08 | 13.48 | 0.172 | 0.437 | 6.16 |
| ff_1v32_m40 | 1.32 | 30.03 | 0.391 | 0.487 | 6.94 |
| sf_1v08_27 | 1.08 | 15.35 | 0.194 | 0.484 | 7.59 |
| fs_1v08_27 | 1.08 | 22.90 | 0.177 | 0.443 | 6.45 |
| tt | 1.08 | 18.95 | 0.185 | 0.463 | 6.97 |
| ff_1v32_m40 | 1.08 | 28.30 | 0.178 | 0.465 | 7.06 |

Rows of signoff/ampdac.toml: both margins at least 50 mV at each corner's supply and at
1.08 V (worst 0.172 V, the CS at ss_1v08_125); unit current at most 40 uA (VSS and OUT
are sized for 20.5 mA, 512 units); the hand check below. At 1.08 V the CS margin is 0.17
to 0.19 V at every corner: the switch source sits near vdd - (Vth + Vov) of the switch,
as the plan says.

## Hand check of the unit current

Square law from the bench's own operating point at tt (1.2 V), as printed by the post
script: gm = 135.3 uS, Vov = Vgs - Vth = 0.5497 - 0.2786 = 0.2711 V, so
I = gm x Vov / 2 = 135.3 uS x 0.2711 V / 2 = 18.34 uA. The simulation gives 19.58 uA: the
hand figure is 0.937 of it. The row `unit_hand_check` holds this ratio between 0.67 and
1.5 at tt in every sign-off run, so a factor of 2 in either direction fails;
tests/test_unitbench.py shows a doubled and a halved gm failing it.

## Run times

Clean clones of commit 1ee5b1a, 2026-12-19, on this 8-core machine; "2 cores" is the same
run held to two cores with `taskset -c 0,1`.

| run | 8 cores | 2 cores |
|---|---|---|
| `signoff run signoff/ampdac.toml` (drc about 9 s of it) | 11 s | 18 s |
| `.ci/run` (venv, 86 tests, sign-off) | 41 s | 45 s |
