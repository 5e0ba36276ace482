# ampdac_array: the 16x16 matrix

The matrix holds 256 unit cells (`ampdac_unit`) in a ring of 68 dummies, 18x18 cells in
all, placed by the map of larvix.placement ("ampdac_array: the matrix map"). Every cell is the
unit's drawing, flipped so that row pairs share an RF line or an OUT line and column pairs
share a VSS edge. A dummy (`ampdac_dummy`) has exactly the unit's devices, with its RF gate
and its SW gate tied to VSS and its drain on OUT. Its piece of RF line stops 0.21 um short
of the neighbour, so the active RF lines are cut from the dummies'. The spare unit at map
cell (8, 8) is an active cell with its SW tied to VSS.

`make layout` draws it (larvix.layout.array, klayout.db with SG13_dev PCells) and `make
schematic` writes its xschem schematic and symbol (larvix.schematic), one `ampdac_unit`
instance per map cell, which xschem netlists for LVS.

![ampdac_array](ampdac_array.png)

## Ports

| Port | Layer | Where | What |
|---|---|---|---|
| OUT | Metal3 | strap left of the control channel | drains of all switches, 9 Metal2 lines |
| RF | Metal4 | strap right of the ring | gates of all current sources, 8 Metal2 lines |
| VSS | TopMetal2 | bar along the top edge | sources, dummies, shields, substrate ties |
| B0..B3 | Metal3 | left end of the bottom channel | binary bits (1, 2, 4, 8 units) |
| T1..T15 | Metal3 | left end of the bottom channel | thermometer segments (16 units each) |

## Control lines

Segment T_k owns the two diagonals of its cyclic diagonal d. Its line climbs each
diagonal as a staircase from cell (r, c) to (r + 1, c + 1). In every column, a Metal4
track B brings the line up from the row boundary below to the cell's SW pad, a Metal3
strip joins the pad to a second track A, which goes on up to the row boundary, and a
Metal5 jog along the boundary carries the line to track B of the next column. The first
diagonal starts in the bottom row and drops through the dummy row into the bottom
channel. The second starts in the left column and leaves along its row boundary on Metal5
into the left channel, which takes it down to the same channel track. The binary cells on
the centre diagonal each drop on a third track C to their bit's channel track. The
channels hold one Metal3 track a net at a 0.6 um pitch, with the pins at their left end.

The RF lines are Metal2 at every other row boundary. Wherever a control track or jog
passes over one, a Metal3 strip at VSS lies between them, 1.3 um wide over the RF line and
its gate pads, tied to the VSS pads of the cells above and below at every VSS column edge.
`make check-layout` runs larvix.checks.shields, which finds the nets from the labels and
the kit's layer map and counts control-over-RF overlaps that have no VSS shape on a layer
between them. It also runs larvix.checks.dummy_ring, which needs a dummy of the unit's
device geometry next to every edge cell, corners included. RF leaves to the right and OUT
to the left, so no RF line or strap crosses an OUT line.

## VSS

Each cell carries its current up a stack that spans the frame's height between the RF and
OUT lines: 8 cuts of each of Via1 to Via4 and two TopVia1s a cell, on a pad that is shared
with the mirrored twin across the VSS edge. Over the ring lie a TopMetal1 and a TopMetal2
plane joined by TopVia2 on a 2.5 um grid. Metal wider than 30 um needs slits (Slt.c), so
both planes are cut into three vertical stripes along the current's path to the pin, at
column edges 7 and 11, and a 20 um TopMetal2 bar along the top edge joins the stripes and
carries the VSS pin. Every cell has its ptap tie inside the frame, so each row of cells has
its substrate ties (LU.b).

## Results

Figures of the matrix of W 1.15 / L 0.69 um units from a local run of the flow at commit
78a11ea (make pelgrom through make matrix-parasitics, 2026-12-20, six cores). Size and
sign-off figures are from its `signoff run signoff/ampdac.toml`, and the picture above is
made by `make pictures` from its GDS. Resistances and coupling are from its `make
matrix-parasitics`, which extracts the matrix with `signoff extract` (the same Magic RC
extraction as signoff's pex) with and without its shields and runs larvix.parasitics. At
78a11ea that target still told the current sources by the old length of 0.6 um and
stopped with an error, so its figures are from the target run again right after, with the
CS length taken from sizing.json as at commit 168fa9f. The layout checks are `make
check-layout` on the same GDS.

| Figure | Value |
|---|---|
| cell pitch | 3.40 x 3.20 um |
| ring of 18x18 cells | 61.2 x 57.6 um |
| matrix with channels and straps | 76.15 x 70.25 um, 5350 um2 (ampdac_array.area_um2) |
| drc, lvs, pex of ampdac_array | pass (648 devices and 22 ports match) |
| dummy ring and shield checks | pass, 0 of 672 crossings unshielded |
| shared VSS resistance, extracted | 21.5 mOhm (worst cell 22.2 mOhm) |
| shared VSS resistance, hand | about 19 mOhm |
| shared OUT resistance, extracted | 1.37 ohm (worst cell 1.84 ohm) |
| shared OUT resistance, hand | 0.94 ohm |
| control-to-RF coupling, extracted, with shields | 19.6 fF |
| control-to-RF coupling, extracted, without shields | 30.6 fF |
| wiring capacitance (ampdac_array.wiring_fF) | 1163 fF |

The shared resistance is the one that bows the transfer curve. Each unit has a private
path from its source to the plane (6.7 ohm in the extraction, most of it in the three
source contacts), and that path only scales every unit alike. We take the mean of the
transfer resistance between two different cells, which larvix.parasitics gets from one
factorisation of the extracted resistor network with the VSS pin at 0 V. On the 1.0/0.6 um
unit at commit eadf108, where the same extraction gave 21.4 mOhm, it split into 3.9 mOhm
from the pad shared with the mirrored twin (1.0 ohm over 255 cells) and 17.6 mOhm from
the planes, the shields and a substrate path between the cells' ptap ties. Before the
stack spanned the frame (4 cuts a level and one TopVia1 a cell) it gave 39.4 mOhm on that
unit. The split was not repeated for the resized unit. A study of Magic's resistance
extraction on simple plates (two cells under a TopMetal1 and TopMetal2 plate, in a scratch
folder, not committed) found its plate figures within 0.9 to 1.07 of a finite-difference
model of the sheets, and found that the substrate path through the ties is the largest
part of what falls off with distance.

The hand count for VSS takes the planes and the shared pad. The two planes in parallel
are 6.8 mOhm a square (TopMetal1 18, TopMetal2 11 mOhm a square in the kit's extraction
tables). Fed along the top edge of the 62 x 59 um sheet that covers the ring, the mean
transfer resistance is Rsq x (L / W) / 3 = 6.8 mOhm x (59 / 62) / 3 = 2.2 mOhm. Feeding
the bar at the label's point adds about Rsq(TopMetal2) / (2 pi) x ln(31 / 1) = 11 mOhm /
6.28 x 3.43 = 6.0 mOhm, so the planes give about 8 mOhm. The pad shared by a pair still
has 16 cuts of each of Via1 to Via4 at 9 ohm and 4 TopVia1s at 2.2 ohm, 2.8 ohm, which
over 255 other cells is 11 mOhm. The sum, about 19 mOhm, is 0.9 of the extracted
21.5 mOhm. On the 1.0/0.6 um unit the split differed: the extraction gave the shared pad
1.0 ohm rather than 2.8 ohm and added the substrate path, which the hand count leaves out.

The hand count for OUT takes the nine Metal2 lines (0.6 um wide, 0.088 ohm a square,
taps of four cells at every OUT column edge, 6.8 um apart) from the Metal3 strap at their
left end, and the strap (1.0 um wide, 0.088 ohm a square) from each line to the label at
its middle. Two cells on the same line share the line from the strap to the nearer of
their taps, and two cells whose lines lie on the same side of the label share the strap
from the label to the nearer of their lines. The mean over all pairs of the 255 switched
cells is 0.53 ohm in the lines and 0.40 ohm in the strap, 0.94 ohm, 0.68 of the extracted
figure. OUT only moves a unit's current through the output resistance of its switch and
current source, so we do not budget it here. The core's static bench holds OUT at vdd at
the core's pin and sees it.

The IR drop on VSS gives an endpoint INL of 63.75 x gm/ID x I_FS x R for one matrix, with
I_FS the matrix's full scale of 255 units. At ff the unit bench of the same run gives
32.33 uA a unit and a CS gm/ID of 6.82 /V, so I_FS is 8.24 mA and the INL is 63.75 x
6.82 /V x 8.24 mA x 21.5 mOhm = 0.077 LSB. At the 20.5 mA for which VSS is sized
(10.25 mA a matrix) it is 0.096 LSB. The budget is 20 to 40 mOhm, 0.15 to 0.3 LSB.

The shields remove 11.0 fF of the 30.6 fF between the control nets and RF. Where the rest
lies was not traced. Every unit holds its switch gate 0.21 um from its source gate. On the
1.0/0.6 um unit at commit eadf108, where the shields removed 10.8 fF of 28.3 fF, a hand
count of the crossings with the kit's capacitance tables bracketed the removed part but
did not pin it: the overlap areas alone (48.5 um2 of Metal4 and 70.7 um2 of Metal5 over
the RF lines) gave 2.1 fF, and with the full fringe of every edge over RF 36 fF. That
count was not repeated for the new pitch.

## Run times

| Run | Wall time |
|---|---|
| `make layout` of ampdac_array | 2 s |
| drc of unit, tile and matrix in signoff run | 12 s |
| lvs of unit, tile and matrix in signoff run | 6 s |
| pex of unit, tile and matrix in signoff run | 18 s |
| `signoff extract` of ampdac_array alone (match and RC extraction) | 17 s |
| `make check-layout` | 1 s |

These times were measured on the 1.0/0.6 um unit at commit eadf108 on 8 cores, where the
three cells of each check run side by side, so the matrix's own time is close to the
check's. They were not measured again for the resized unit.
