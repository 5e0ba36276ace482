# ampdac: the hand-over views

An integrator places the DAC from its symbol and its LEF abstract, simulates a transmitter
with its envelope model ("ampdac: the envelope model") and reads its datasheet first. We
build all of them from the block's own sources: the symbol with the block's schematic, the
LEF from the block's GDS, and the datasheet by CACE from the same testbenches that signoff
runs. Each is held against the layout or the plain decks by a test.

## Symbol

designs/ampdac/xschem/ampdac.sym is written by larvix.blockschematic with the block's
schematic (`make block-schematic`). The code is one bus pin, D[7:0], and the netlist's
`.subckt ampdac` lists its bits most significant first, as a designer reads the bus:

    .subckt ampdac OUT RF VDD VSS CLK D[7] D[6] D[5] D[4] D[3] D[2] D[1] D[0] INTERP

| Pin | Direction | Side of the symbol | Layout layer | Function |
|---|---|---|---|---|
| OUT | out | right | Metal4 | output current, sunk from the load that holds it at vdd |
| RF | in | left | Metal4 | gates of all current sources: DC bias 0.55 V and carrier, driven from at most 50 ohm ("ampdac: the amplitude DAC block", section Pins) |
| VDD | inout | top | TopMetal2 | the logic's supply |
| VSS | inout | bottom | TopMetal2 | sources, dummies, shields, substrate ties and the logic's ground |
| CLK | in | left | Metal2 | code clock, 40 MHz |
| D[7:0] | in | left | Metal2 | amplitude code, registered on the rising edge of CLK |
| INTERP | in | left | Metal2 | 1: bank B takes the code on the falling edge; 0: on the rising edge |

xschem refuses a bus pin on the symbol whose schematic has the bits as separate pins (it
exits with status 10: "schematic pin D[7] not in symbol"), so the schematic's own port is
the bus too, and its bits join the logic's pins D[0] to D[7] by name. The envelope model's
symbol has the same pins in the same places.

larvix.handover reads the four views that name the pins, each on its own: the symbol's pin
boxes, the schematic's ipin, opin and iopin instances, the netlist's `.subckt` line and the
labels of the layout's top cell. `python -m larvix.handover` prints "views: 14 pins agree
in symbol, schematic, netlist and layout", or one line for each pin on which they differ,
and exits 1. tests/test_handover.py runs it on the committed views and the built GDS, and
on copies with one fault planted each: a pin left out of the symbol or the schematic, the
bus named D[0:7], OUT drawn as an input, the netlist's ports in another order, a label
missing from the layout or left in a subcell. It also holds the drawing: inputs on the
left, OUT on the right, VDD on top, VSS at the bottom.

## LEF

`make lef` writes designs/ampdac/lef/ampdac.lef from build/gds/ampdac.gds
(larvix.layout.lef, KLayout Python); in CI the run's own LEF is built into build/lef and
signoff's rebuilt check holds the committed view equal to it. The GDS of the CI run of d9da9e9
and that of a local build (2026-12-21) gave the same LEF, but for its first line. The block's cell in signoff/ampdac.toml names the LEF, so
signoff's lef check judges it: its size, each pin on its own net's metal, and all metal
under a PIN or OBS.

| Item | What the LEF holds |
|---|---|
| MACRO | ampdac, CLASS BLOCK, FOREIGN ampdac, SYMMETRY X Y |
| SIZE | 152.300 BY 110.750 (um): the bounding box of the cell over all layers, the block draws no boundary layer of its own |
| ORIGIN | 13.350 47.150: the outline's lower left corner, so the shapes keep the GDS's coordinates |
| PIN | each of the 14 labelled pins: the symbol's direction (OUT OUTPUT, VDD and VSS INOUT, the rest INPUT), USE POWER for VDD, GROUND for VSS, ANALOG for OUT and RF, SIGNAL for the rest; the layer and the box under its label |
| OBS | Metal1 to Metal3 cover the outline, less a cut around each pin on the edge as wide as the layer's largest spacing, where the metal drawn stays an obstruction; Metal4, Metal5, TopMetal1 and TopMetal2 as drawn, less the pins |

CLK, INTERP and D sit on Metal2 at the logic's bottom edge, 0.2 um wide; RF (Metal4) and
the supply bars (TopMetal2) lie inside the block. A router reaches an inner pin only from
the layers above the covered ones, so we cover the layers below the lowest inner pin and
keep the real shapes from Metal4 up. In trial writes from the local build's GDS
(2026-12-21), real shapes on every layer gave 688 kB and 16,265 rectangles, and a cover of
every layer 3.7 kB, which leaves RF, VDD and VSS out of reach. The
file holds 2,530 OBS rectangles in 107,276 bytes. The first cut took the wires beside
the pins out of the cover too: 12 pieces of Metal2, 2.04 um2, lay under no PIN or OBS, as a
klayout.db count of that cut's regions gave. signoff's lef check was run only on the LEF as
it stands: 0 pieces of metal under no PIN or OBS, 14 pins, 152.3 by 110.75 um. Cuts are left out: each lies inside
metal on both its layers, which the OBS already holds.

tests/test_lef.py reads the LEF back with OpenROAD's LEF reader after the kit's technology
LEF, and holds it against the GDS read with klayout.db: the size and origin, every label as
a pin with its layer and box, the directions of the symbol, the uses, and the OBS layers
equal to the metals that the block draws, no OBS shape outside the outline or over a pin.
OpenROAD only warns on a LEF with an unknown layer and exits 0, and once read a file cut
short inside a pin without a word, so the test fails on any warning as well as on the
content. A LEF with a pin removed, a pin moved to Metal3, the size one grid step off, a
missing semicolon or no file at all fails the test.

## Datasheet

designs/ampdac/cace/ampdac.yaml is CACE's datasheet (format 5.2): the pins, the default
conditions and one parameter for each bench at each corner, supply and sample set that a
row of the specification names, with the row's limit. `make cace-templates`
(larvix.datasheet) writes it and its templates from signoff/ampdac.toml and the limits it
includes, so no limit is typed twice, and tests/test_datasheet.py holds the committed
files equal to a fresh write.

A template is an xschem schematic with one code block: the testbench's netlist as xschem
writes it for signoff (designs/ampdac/netlist/*_tb.spice, without the subcircuits that the
extracted netlists replace), under the header that signoff would write, in CACE's tokens:

| Token | What it sets |
|---|---|
| CACE{corner} | the MOS sections of cornerMOSlv and cornerMOShv, mos_tt and so on, and mos_tt_mismatch for the sampled runs |
| CACE{diode} | the diode section: the process at tt, ss and ff, typical at sf and fs, as signoff writes it |
| CACE{vdd}, CACE{temperature} | `.param vdd` and `.temp` |
| CACE{seed} | `.option seed`: 1, or 1 to 40 for the mismatch samples, the seeds of signoff's samples |
| CACE{part} | the ramp's part, 0 or 1 |
| CACE{root} | the netlists of signoff's run, build/signoff/ampdac/netlists: the extracted unit, core and block, and the buffer as signoff extracted it; the ramp takes the kit's buffer, as its command does |

At the end of its control block each template prints the deck's own figures to a file and
calls `python -m larvix.datasheet figures BENCH`, which runs the bench's post command from
signoff/ampdac.toml in the run's folder and writes CACE's data file: one line of the rows'
figures in SI units. CACE holds results in SI units and scales a limit by its unit's
prefix: written in the bench's units, unit_ua read as 21035 uA against the 40 uA row.
The ramp bench is three decks and one comparison in signoff; CACE runs its transient as
one parameter over part 0 and 1, each part judged against the model's table with the LSB
of that table, and its `.dc` sweep of model and core as a second parameter. CACE's own
netlist of the DUT is not read by any template, and CACE is run with `--source schematic`,
which only netlists the schematic: with `pex` it would extract the layout again with
Magic. Its summary therefore says "netlist source: schematic" while every figure comes
from the extracted netlists.

Four rows of the specification are not in CACE's datasheet: the two area rows, which no
bench measures (CACE's magic_area tool runs only when its netlist source is the layout,
and with `--source schematic` it skipped the block's area in a trial run here), and the two stretch
rows of the 2.45 GHz bench, which is not built yet (stretch:* on signoff/pending). The
datasheet's page gives them with the sign-off's figure.

`make datasheet` runs CACE on every parameter, outside CI, and writes the page
"ampdac: the datasheet" (designs/ampdac/docs/datasheet.md) with CACE's figures beside
those of the sign-off run whose netlists it used. It also keeps CACE's own documents of
the run in designs/ampdac/cace/docs: the datasheet's pins and conditions (ampdac.md), its
summary of every parameter (ampdac_schematic.md, named after CACE's netlist source) and
the symbol as xschem draws it (ampdac_symbol.svg), each under a line naming the run.
They are that run's documents, so ampdac.md gives RF's description as the yaml had it
then, without the drive of at most 50 ohm. The committed page comes from CACE run RUN_2026-12-21_17-54-22 of `make datasheet`
(CACE 2.13.0, commit 2b91625, 8 jobs on 8 cores, nproc 8, 21.5 minutes) on the netlists of a
`signoff run signoff/ampdac.toml` of the same sources (967ffbc's, SIGNOFF PASS, 2026-12-21).
CACE passed all 52 of its figures, and each figure on the page, read row by row, agrees
with the sign-off's to the digits that CACE prints: the mismatch samples too, since CACE's
seeds 1 to 40 are signoff's.

In CI, `make cace-check` runs CACE on
the static bench at tt after the sign-off and holds its figures (dnl_lsb, inl_lsb,
min_step_lsb) within CACE's printed rounding of the plain deck's, and its swept currents
within 1e-6 LSB of the plain deck's sweep. In the CI run of 4573e09 (nproc 8) they differed
by 1.2e-8 LSB at most, and the budget table counted CACE's run at 46 s, 0.8 core-minutes.
