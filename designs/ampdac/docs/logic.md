# ampdac_logic: the DAC's input register, decoder and banks

ampdac_logic takes the 8-bit amplitude code from the modem and drives the control pins of
the two matrices. D is registered on the rising edge of CLK. The upper nibble of that word
is decoded into 15 thermometer lines (line k is high when D[7:4] >= k) and the lower nibble
passes as the binary bits. Two banks of 19 edge-triggered registers take the one
registered word: bank A drives matrix A and bank B drives matrix B.

Bank A always takes the word on the rising edge. With INTERP high, bank B takes it on the
falling edge, half a period earlier than bank A, so the two matrices hold successive codes
for half a period each and the DAC's output steps twice a clock (2-fold interpolation).
With INTERP low, bank B takes the word on the rising edge with bank A: a single zero-order
hold, which is the reference of the image row.

The RTL is designs/ampdac/rtl/ampdac_logic.v, and Yosys and OpenROAD-flow-scripts take it
to a routed block with `make logic` (configuration, SDC, power grid and pins under
designs/ampdac/flow/).

## Ports

| Pin | Direction | Width | Function |
|---|---|---|---|
| CLK | in | 1 | code clock, 40 MHz |
| INTERP | in | 1 | 1: bank B on the falling edge (interpolation); 0: on the rising edge |
| D | in | 8 | amplitude code, taken on the rising edge |
| A_B | out | 4 | bank A, binary bits D[3:0], to matrix A's B0..B3 |
| A_T | out | 15 (1..15) | bank A, thermometer lines, to matrix A's T1..T15 |
| B_B | out | 4 | bank B, binary bits, to matrix B |
| B_T | out | 15 (1..15) | bank B, thermometer lines, to matrix B |
| VDD, VSS | supply | | 1.2 V, on TopMetal1 straps |

D and INTERP come from the modem on the same clock. INTERP is meant to stay still through a
mode. When it changes while codes run, bank B can take the current word once, early. A
fall of INTERP while CLK is high makes a rising edge at bank B's clock, which hands bank B
the word that the next falling edge would have given it, so no wrong code reaches the
matrix. The testbench changes the mode while codes run and checks this. A change of INTERP
close to an edge of CLK can leave a short pulse on bank B's clock, and no timing check
covers it, since each mode is timed with INTERP constant. The modem must therefore change
INTERP with D, a quarter period or more after the rising edge and before the falling one.

## Clocking

Each bank's clock leaves an XOR cell (sg13g2_xor2_1). Bank B's XOR takes INTERP on its
second input and bank A's takes a tie-low cell, so both clock paths pass through the same
cell and the same arc. The input register sits on bank A's clock. With INTERP low the two
bank clocks arrive together; with INTERP high bank B's clock is CLK inverted, and the
delay between the banks' copies of one code (tau) is the clock's low phase plus the skew
between the two bank clocks. Edge-triggered banks keep tau free of the decoder's delay,
which transparent latches would add (case DR5 of the review table).

The clock tree builder puts its own buffers behind each XOR. Both XORs are instances in
the RTL, so synthesis keeps them, and the cell has one size, so the resizer cannot make
the two paths unequal.

## Floorplan

The block is a strip of seven rows under the core: 147.84 x 33.60 um (4967 um2), no wider
than the core, with a margin of about one row above and below for the pins. There is no power ring:
Metal1 rails follow the rows and 32 TopMetal1 straps (16 VDD, 16 VSS, 2.2 um wide,
alternating 4.56 um apart) run the block's height and are its supply pins. The grid first
had a pair of straps every 36.48 um. With its four VSS straps the logic's ground rose 3 mV
against the core's at a clock edge, so the straps now sit at a quarter of that pitch, with
four times the via stacks from the rails ("ampdac: the amplitude DAC block", section The
logic's ground). Bank A's 19 outputs are on the top edge
at its left end, in the order of matrix A's control pins (A_B[0] to A_B[3], then A_T[1]
to A_T[15], 0.96 um apart from x = 2.40 um); bank B's mirror them at the right end, so
each bank's straps to its matrix have the same lengths. CLK enters at the middle of the
bottom edge with INTERP and D beside it.

Every output leaves through a port buffer (sg13g2_buf_1) that the flow adds, and the net
from that buffer to the pin is the one that drives the matrix. After global placement,
designs/ampdac/flow/place_outputs.tcl moves the 38 buffers under their pins in the two top
rows and fixes them. The pins are 0.96 um apart and a buffer is 1.92 um wide, so
neighbours alternate between the rows. Each driving net is then a short stub with no clock
wire beside it, which keeps the falling clock edge off the lines ("ampdac: the amplitude
DAC block", section Clock feedthrough). The buffers are tied to the supplies before they
are fixed, since a dont-touch instance takes no later connection.

![The routed logic as the flow draws it](ampdac_logic.png)

## Results

In the CI run of commit 859fc8e on a clean clone, on the machine's eight cores with an
empty HOME, `make logic` and then `signoff run signoff/ampdac_logic.toml` ended in SIGNOFF
PASS. The flow's steps took 84 s (2.7 core-minutes of CPU) and the sign-off 42 s. Earlier,
at commit b4139ab held to two cores, they took 63 s and 145 s, and a local run of the flow
on four cores gave the same database after every step as on two. The table below comes
from a local `signoff run signoff/ampdac_logic.toml -v` on the layout of 859fc8e (SIGNOFF
PASS, its recorded figures within 2 % of runs/signoff.csv), and the cell classes from the
flow's own report (6_report.json) of the same local build.

| Figure | Value |
|---|---|
| cells after synthesis | 74 (71 without ties), of 150 planned |
| placed cells | 188 (46 registers, 13 clock buffers, 55 repair buffers) |
| die | 147.84 x 33.60 um, 4967 um2 |
| utilisation | 93 % |
| setup slack, worst | 6.36 ns (interp, slow) |
| hold slack, worst | 0.094 ns (fast) |
| power at 40 MHz | 0.204 mW (the bench's codes) |
| static IR drop | 0.27 mV on VDD, 0.25 mV on VSS |

The worst setup slack of the interp mode, 6.36 ns, is on bank B's outputs: they leave on
the falling edge, so they have half a period to meet the 5 ns output budget. In the zoh
mode the worst setup slack is 14.4 ns.

### Clock arrival at the banks

`python -m larvix.bank_clocks` reads the arrival of the clock at every register from the
routed layout and signoff's extraction, in each mode and at each corner, and takes each
register's latency midway between early and late. Bank B's latency in the interp mode
counts from the falling edge. The mean over all 46 registers must equal signoff's own mean
clock arrival (clock_arrival figures of its report) within 5 ps, a second computation of
the same figure by another route; in the CI run below they agreed within 0.0001 ns at
every point. From the CI run of 859fc8e:

| Mode | Corner | Bank A | Bank B | B - A |
|---|---|---|---|---|
| interp | slow 1.08 V 125 C | 0.7110 ns | 0.7334 ns | +22.4 ps |
| interp | typical 1.20 V 25 C | 0.4516 ns | 0.4659 ns | +14.4 ps |
| interp | fast 1.32 V -40 C | 0.3019 ns | 0.3066 ns | +4.7 ps |
| zoh | slow 1.08 V 125 C | 0.7110 ns | 0.7493 ns | +38.3 ps |
| zoh | typical 1.20 V 25 C | 0.4516 ns | 0.4716 ns | +20.0 ps |
| zoh | fast 1.32 V -40 C | 0.3019 ns | 0.3133 ns | +11.4 ps |

In the interp mode tau is the low phase minus (B - A): with a 50 % clock, 12.478 ns at the
slow corner. The largest difference, 38.3 ps in the zoh mode, is 13 % of the 0.3 ns skew
budget; the check fails past 0.3 ns. signoff's own clock check holds every register on a
port path within 0.5 ns of the mean arrival; the worst was 24 ps (port_skew_ns of the
local run), and the input register, which is
on bank A's clock behind the same XOR, needs no margin of its own. The image bench of the
block measures tau itself, on the extracted block.

## Testbench

designs/ampdac/rtl/ampdac_logic_tb.v drives every code 0..255 upwards and downwards in the
zoh mode, enters the interp mode while codes run, drives every code again both ways, then
200 random codes with the mode changed every seventh clock. D and INTERP change a quarter
period after the rising edge. A reference model in the bench (the decoder written as a
function, and the two banks' edges) predicts both banks' outputs, which are compared five
times a clock (just after and just before each edge of CLK, and just after D changes), so a
bank that takes its word on the wrong edge fails. Outputs are judged from the third clock on, since gate simulation starts the
registers at random. The run ends with BENCH PASS. signoff runs it on the RTL, on the
synthesised and on the routed netlist, measures line coverage (100 %) and draws 30 mutants
(all caught).
