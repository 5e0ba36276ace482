# ampdac_unit: the DAC's unit cell

The unit cell of the amplitude DAC (pins OUT SW RF VSS) is a current source (CS, gate RF,
source VSS) and a switch (gate SW, drain OUT), both `sg13_lv_nmos`, each one SG13_dev
`nmos` PCell with no `m`. The switch is stacked on the CS drain. The two PCells abut so
that the CS drain and the switch source share one diffusion and one contact column (net
`mid`).

## Size

`make size` (larvix.sizing) sizes the unit from the Pelgrom law that `make pelgrom` fits
to single-device Monte Carlo of the kit's mismatch models. The current source keeps the
aspect ratio W/L = 1.0/0.6 of the first cut, so the unit current and its headroom stay
where the matrix was planned, and only its area is scaled. For every scale from 0.80 to
2.00 the unit's operating points are simulated at each corner, and the unit's relative
current error sigma_u is its gm/ID at tt and 1.08 V times the fitted law. We keep the
smallest size that meets the rows of DNL (4 sigma of the worst step), monotonicity, INL
with the IR term of VSS, headroom, unit current and core area. The result is a current
source of W 1.15 / L 0.69 um and a switch of the same W at the kit's minimum length,
0.13 um. The fit, the figures of the choice and the prediction test that checks it are
described in "The Pelgrom fit, the unit size and the prediction test", section "The unit
size".

As a guard on the fit, `make size` also computes sigma_u with the kit's closed form at the
same size and gm/ID,

    sigma_u^2 = (gm/ID x A_VT)^2 / (W L) + A_beta^2 / (W L) + (dW / W)^2 + (dL / L)^2

with W and L in um, and fails when the fitted figure lies more than a factor 1.5 from it.
For the chosen unit the two agree within 0.2 %.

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

The figures of this section were printed by `make size` in a local run of the flow at
commit 78a11ea (make pelgrom through make matrix-parasitics, 2026-12-20, six cores),
which wrote designs/ampdac/sizing.json unchanged from its committed state.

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

The frame is 3.40 x 3.20 um (10.88 um2, as `make layout` prints it). Its height follows
the device width and its width the CS length, so both grew with the unit's size. The
layout's bounding box is 10.98 um2, as `signoff run` reports it, because the tie's pSD
reaches 0.03 um past the left edge, where the neighbour flipped in x shares it.

- RF: the lower half of a 0.72 um Metal2 line along the bottom edge; OUT: the upper half
  of a 0.60 um Metal2 line along the top edge. A row flipped in y shares each line.
- VSS: a ptap1 tie beside the CS source, a Metal1 strap, and a via stack Metal1 to Metal5
  at the left edge, where the neighbour flipped in x merges with it. The pads are 0.80 um
  wide and run from 0.24 um above the RF line to 0.24 um below the OUT line (2.06 um),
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

Both pictures are made by `make pictures` (larvix.layout.picture) from the GDS that
`make layout` drew in a local run of the flow at commit 78a11ea (make pelgrom through make
matrix-parasitics, 2026-12-20, six cores).

## Sign-off

The figures of this section and of the unit bench are from `signoff run
signoff/ampdac.toml` in the same local run at 78a11ea.

| Cell | drc | lvs | pex ("rc") | Area |
|---|---|---|---|---|
| ampdac_unit | pass | pass, 2 devices and 4 ports match | pass, wiring 2.16 fF | 10.98 um2 |
| ampdac_unit_tile | pass | pass, 18 devices and 12 ports match | pass, wiring 20.07 fF | 130.38 um2 |

The run ended in SIGNOFF OPEN. The open items are drc, lvs and pex of the block `ampdac`,
which is not drawn yet, and the rows of its settle, image and ramp benches, which are not
built yet. Each stands on signoff/pending with its reason.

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

Figures of the local run at 78a11ea, on the RC-extracted unit of W 1.15 / L 0.69 um:

| corner | vdd (V) | unit current (uA) | CS margin (V) | switch margin (V) | CS gm/ID (1/V) |
|---|---|---|---|---|---|
| tt | 1.20 | 21.04 | 0.295 | 0.470 | 6.76 |
| ss_1v08_125 | 1.08 | 14.41 | 0.176 | 0.431 | 6.02 |
| ff_1v32_m40 | 1.32 | 32.33 | 0.396 | 0.484 | 6.82 |
| sf_1v08_27 | 1.08 | 16.70 | 0.196 | 0.480 | 7.39 |
| fs_1v08_27 | 1.08 | 24.44 | 0.182 | 0.439 | 6.33 |
| tt | 1.08 | 20.41 | 0.188 | 0.459 | 6.81 |
| ff_1v32_m40 | 1.08 | 30.57 | 0.182 | 0.462 | 6.92 |

Rows of signoff/ampdac.toml: both margins at least 50 mV at each corner's supply and at
1.08 V (worst 0.176 V, the CS at ss_1v08_125); unit current at most 40 uA (worst
32.33 uA at ff_1v32_m40; VSS and OUT are sized for 20.5 mA, 512 units); the hand check
below. At 1.08 V the CS margin is 0.18 to 0.20 V at every corner, because the switch
source sits near vdd - (Vth + Vov) of the switch, as the Larvix architecture, section 4,
expects. At tt the unit current is 7 % above the 19.58 uA that the 1.0/0.6 um unit gave
in the CI run at commit 1ee5b1a, although the aspect ratio is the same.

## Hand check of the unit current

Square law from the bench's own operating point at tt (1.2 V), as ngspice wrote it to
unit_op.txt in the local run at 78a11ea: gm = 142.2 uS and Vov = Vgs - Vth = 0.5498 -
0.2712 = 0.2786 V, so I = gm x Vov / 2 = 142.2 uS x 0.2786 V / 2 = 19.81 uA. The
simulation gives 21.04 uA, and the hand figure is 0.942 of it. The row `unit_hand_check`
holds this ratio between 0.67 and 1.5 at tt in every sign-off run, so a factor of 2 in
either direction fails. tests/test_unitbench.py shows a doubled and a halved gm failing
it.

## Run times

These times were measured on the 1.0/0.6 um unit, before the matrix and the core were
drawn, on clean clones of commit 1ee5b1a, 2026-12-19, on this 8-core machine. "2 cores"
is the same run held to two cores with `taskset -c 0,1`. They were not measured again for
the resized unit, and a signoff run now also covers the matrix, the core and their
benches.

| run | 8 cores | 2 cores |
|---|---|---|
| `signoff run signoff/ampdac.toml` (drc about 9 s of it) | 11 s | 18 s |
| `.ci/run` (venv, 86 tests, sign-off) | 41 s | 45 s |
