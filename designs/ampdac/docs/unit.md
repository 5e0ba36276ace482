# ampdac_unit: the DAC's unit cell

The unit cell of the amplitude DAC (pins OUT SW RF VSS) is a current source (CS, gate RF,
source VSS) and a switch (gate SW, drain OUT), both `sg13_lv_nmos`, each one SG13_dev
`nmos` PCell with no `m`. The switch is stacked on the CS drain. The two PCells abut so
that the CS drain and the switch source share one diffusion and one contact column (net
`mid`).

## Size

`make size` (larvix.sizing) sizes the unit with the closed form of the Larvix
architecture, section 4. The relative current error of one unit is

    sigma_u^2 = (gm/ID x A_VT)^2 / (W L) + A_beta^2 / (W L) + (dW / W)^2 + (dL / L)^2

with W and L in um. The four mismatch parameters are read from the kit's model files
(larvix.kit), and gm/ID is assumed to be 6 /V until the Monte Carlo fit replaces it. The
worst DNL step of the block turns 15 binary units off and one 16-unit segment on, with
both matrices averaged, so its sigma is sigma_u x sqrt(31/2) LSB. The dnl row of the
specification (0.5 LSB) must hold at 4 sigma, which sets the target for sigma_u. We fix
the CS length at 0.6 um and take the smallest W on a 0.1 um grid that meets the target.
The switch gets the same W at the kit's minimum length, 0.13 um. `make size` fails when
the cut's WL lies more than a factor 1.5 from the hand estimate of 0.6 um2 (W 1.0, L
0.6 um), because then the kit parameters or the formula are not what we expect.

The kit draws the mismatch of every lv MOS instance of width W and length L from four
parameters of sg13g2_moslv_mismatch.lib. larvix.kit reads them and first checks that
sg13g2_moslv_mod_mismatch.lib still scales the first two with 1/sqrt(m W L), W L in um2.

| kit parameter | symbol | nmos value | what the kit draws |
|---|---|---|---|
| `sg13g2_lv_nmos_delvto_mm` | A_VT | 3.9 mV um | threshold shift, N(0, A_VT / sqrt(m W L)) |
| `sg13g2_lv_nmos_factuo_mm` | A_beta | 0.5 % um | relative current factor, N(1, A_beta / sqrt(m W L)) |
| `sg13g2_lv_nmos_dw_mm` | dW | 4 nm | drawn width, N(W, dW), not scaled with area |
| `sg13g2_lv_nmos_dl_mm` | dL | 2 nm | drawn length, N(L, dL), not scaled with area |

Note that the kit makes one dW and one dL draw per instance and gives it to all m copies,
so m copies do not mismatch like separate devices. This is why a unit never uses `m`.

The values above and the results below were printed by `python -m larvix.sizing` (the
command of `make size`) at commit d4d93a0. The result is written to
designs/ampdac/sizing.json.

| figure | value |
|---|---|
| target | sigma_u <= 3.175 % |
| CS W/L | 1.0/0.6 um (W 0.9 um gives 3.303 %, above the target) |
| switch W/L | 1.0/0.13 um |
| sigma_u | 3.133 % |
| worst DNL step sigma | 0.1233 LSB |
| DNL margin | 4.05 sigma (target 4) |
| monotonic margin | 8.11 sigma (target 6) |

The unit bench below measures a CS gm/ID of 6.2 to 7.6 /V against the assumed 6 /V.

## Schematic

`make schematic` runs larvix.schematic, which writes four xschem views from the sizes in
sizing.json: the unit's schematic and symbol, the unit bench `ampdac_unit_tb` and the
3x3 tile `ampdac_unit_tile`. xschem then netlists them into designs/ampdac/netlist/. LVS
compares the layouts of the unit and the tile with their netlists, and the bench's netlist
is the deck of the unit bench. We draw no wires. Every pin of a placed symbol carries a
net label (lab_pin) at the pin's own point, so the connections read as text. Each view
says in a text line that it is generated and by which command, and each netlist's title
line names its source.

## Layout

We draw the unit with plain klayout.db (larvix.layout.unit), with no KLayout window. The
kit's PCell library SG13_dev loads in plain Python once two folders of the kit are on
sys.path, libs.tech/klayout/python and pycell4klayout-api/source/python beneath it, and
larvix.layout.pcells puts them there. Coordinates are in micrometres on the kit's 5 nm
grid (database unit 1 nm), with the origin at the frame's bottom left.

Frame 3.30 x 3.00 um (9.90 um2, as `make layout` prints it); the layout's bounding box
is 9.99 um2, as `signoff run` reports it (the tie's pSD reaches 0.03 um past the left
edge, where the neighbour flipped in x shares it).

- RF: the lower half of a 0.72 um Metal2 line along the bottom edge; OUT: the upper half
  of a 0.60 um Metal2 line along the top edge. A row flipped in y shares each line.
- VSS: a ptap1 tie beside the CS source, a Metal1 strap, and a via stack Metal1 to Metal5
  at the left edge, where the neighbour flipped in x merges with it. The pads are 0.80 um
  wide and run from 0.24 um above the RF line to 0.24 um below the OUT line (1.86 um),
  with 8 cuts of each of Via1 to Via4 in two columns and rows 0.48 um apart, so that the
  merged pad's four columns keep the array spacing (Vn.b1). The Metal5 pad holds two
  TopVia1s (0.42 um squares 0.42 um apart, 0.1 um enclosure) up to the TopMetal1/TopMetal2
  planes of design review DR1, which the matrix draws.
- OUT: a Metal2 strap from the switch drain to the OUT line, at the right edge, so that a
  column flipped in x shares it.
- SW: gate pad, Metal1, Via1, Metal2, Via2 and a Metal3 pad where a control line lands.

![ampdac_unit](ampdac_unit.png)

`ampdac_unit_tile` is nine units flipped in x and y as the matrix places them, with
Metal3 straps that join its RF lines and its OUT lines at its right edge, two TopVia1s on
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
block were not drawn yet and stood on signoff/pending with their reasons. The VSS stack
grew to its present size at commit eadf108, where `signoff run` gives ampdac_unit a wiring
capacitance of 2.06 fF and 30.06 uA at ff.

## Unit bench

designs/ampdac/xschem/ampdac_unit_tb.sch, netlisted by xschem to
designs/ampdac/netlist/ampdac_unit_tb.spice. OUT and SW at {vdd}; RF at 0.55 V at every
corner (the RF driver's DC level). The deck runs one `.op`, prints `unit_ua` and writes
ngspice's `show` table of the two devices to unit_op.txt in its run folder. Its post
script (larvix.unitbench) reads that table and prints the figures below as "name =
number". Extraction renumbers the devices, so the post script tells them apart by drawn
length (the CS and switch lengths of sizing.json). A missing, garbled or ambiguous table
is an error, never a zero.

| figure | meaning |
|---|---|
| `cs_margin_v` | saturation margin Vds - Vdsat of the CS in V (Vdsat is PSP's `vdss`) |
| `sw_margin_v` | the same margin of the switch |
| `cs_vov_v` | Vgs - Vth of the CS, V |
| `cs_gm_over_id` | gm/ID of the CS, 1/V |
| `unit_hand_ua` | square-law current from the printed operating point, gm x Vov / 2, uA |
| `unit_sim_ua` | simulated drain current of the CS, uA |
| `hand_ratio` | `unit_hand_ua` / `unit_sim_ua` |

Figures from the same run, on the RC-extracted unit:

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
to 0.19 V at every corner, because the switch source sits near vdd - (Vth + Vov) of the
switch, as the Larvix architecture, section 4, expects.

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
