# ampdac: the amplitude DAC block

The block is the DAC that the transmitter's modem drives. It joins the core `ampdac_core`
("ampdac_core: the two-matrix core and its static linearity") and the digital part
`ampdac_logic` ("ampdac_logic: the DAC's input register, decoder and banks"). The modem
gives an 8-bit code on D with the 40 MHz clock CLK and the mode on INTERP. The logic
registers the code, decodes its upper nibble into 15 thermometer lines, and hands the
word to bank A on the rising edge and to bank B on the falling edge (INTERP = 1) or on the
rising edge too (INTERP = 0). Bank A drives matrix A and bank B matrix B, and the two
matrices' currents add on OUT. One LSB of the block is two unit currents, since both
matrices hold the same code once both banks have taken it.

`make block` builds it. `make block-schematic` writes the logic's schematic from the
routed netlist and the block's schematic and its settle and image benches (larvix.blockschematic,
larvix.blockbench), and larvix.layout.block draws the layout from the core's GDS and the
logic's routed GDS (build/gds/ampdac.gds).

![ampdac: the core above, the routed logic below](ampdac.png)

## Pins

| Pin | Direction | Layer | Where | Function |
|---|---|---|---|---|
| OUT | out | Metal4 | bus along the core's top edge | output current, held at vdd by the RF load's DC path |
| RF | in | Metal4 | shared strap on the core's centre line | gates of all current sources: DC bias 0.55 V and carrier, driven from at most 50 ohm |
| VDD | supply | TopMetal2 | bar across the logic | the logic's supply, 1.2 V |
| VSS | supply | TopMetal2 | bar near the core's top edge | sources, dummies, shields, substrate ties and the logic's ground |
| CLK | in | Metal2 | middle of the logic's bottom edge | code clock, 40 MHz, high for 49 to 51 % of its period at the pin |
| D[7:0] | in | Metal2 | logic's bottom edge, beside CLK | amplitude code, taken on the rising edge |
| INTERP | in | Metal2 | logic's bottom edge, beside CLK | 1: bank B on the falling edge; 0: on the rising edge |

The symbol, the LEF abstract and the datasheet that an integrator takes are on the page
"ampdac: the hand-over views".

RF's drive matters because every switch edge kicks the shared gate node through the
current sources' gate-drain capacitance, and both the overshoot of a code step and its
settling grow with the impedance of the RF source. From 150 ohm a full-scale code step
misses the settling row (case RF1 of the review table). Our benches drive RF from an
ideal source.

INTERP must change with D, a quarter period or more after the rising edge of CLK and
before the falling one (the logic's page, section Ports).

CLK must be high for 49 to 51 % of its period at the pin. With INTERP high, bank B takes
each word on the falling edge and bank A the same word on the next rising edge, so the two
matrices' copies of a code lie the clock's low phase apart, and the image row rests on
that delay (section Image bench).

## Layout

The logic lies centred under the core, its top edge 1 um below the core's lowest control
track. Its bank outputs leave on Metal2 pins along its top edge in the order of the
core's control tracks, bank A's at the left end and bank B's mirrored at the right end.
Each of the 38 straps is a Metal2 line (0.3 um) running straight up from its pin to its own
Metal3 track in the core's bottom channel, where one Via2 lands on it. Matrix A's tracks
start at the core's left edge and matrix B's at its right edge, and both run under their
matrix, so every strap meets its track within the core's outline and no strap crosses
another. The straps of the two banks mirror each other about the centre line, so each
line of bank A has the same length as its twin of bank B, from the logic's edge to the via
1.15 um (T15) to 11.95 um (B0).

The logic's 16 VSS straps (TopMetal1) run up to a TopMetal1 bar under the core's VSS
plane, so the logic and the core share one ground, which also ties the substrate. The 16
VDD straps are joined by a TopMetal2 bar across the logic, with TopVia2 cuts on each
strap, and the VDD pin is on that bar. The block measures 152.30 x 110.75 um (16,867
um2, as `make block` prints it and signoff's lvs measures it), against 20,000 um2 for the
stretch row block_area.

Subcells keep no labels in the block: the block's own labels name its nets, and a pin
label of the core or the logic would give a net a second name.

## Schematic

`make block-schematic` reads the logic's routed netlist (6_final.v of the flow) and writes
ampdac_logic.sch with one instance per placed cell and a symbol per kit cell kind
(designs/ampdac/xschem/cells/), pins in the order of the kit's own subcircuit. The fill
cells of the layout hold no devices and are not in the netlist. ampdac.sch places
ampdac_core and ampdac_logic and joins logic port A_T[k] to core port A_T[k] and so on.
The netlist names the kit cells and leaves their subcircuits to the kit, and signoff's
LVS takes them from there. The generated files name their generator in their first lines
and are committed; a run of the flow gives the same netlist, so CI leaves them as they
are.

## Connectivity

LVS compares the layout with the schematic, so a mistake made in both passes it. A swap
of two thermometer lines keeps every code's count of segments, and the segments differ by
under 0.003 LSB at nominal, so neither LVS nor the static rows see it (case DR13 of the
review table). It would lose the turn-on order that cancels the gradient.

larvix.checks.connectivity, in `make check-layout`, reads the block's netlist and follows
every control port of the logic by position through the core and the matrix to the unit
cells whose SW it drives. Line T k must reach exactly the 16 cells that the matrix map puts
k-th, in its own matrix, bit b exactly its 2^b cells, and VSS the dummies and the spare.
It prints one line for every line that reaches other cells.

tests/faults/swap_thermometer_lines.patch is a deliberate test bug: it makes lines T3 and
T5 of bank A trade places in the schematic's generator and in the layout's generator
alike. tests/test_connectivity.py applies it to a copy, writes and netlists the schematic
there, and the check fails and names both lines. We built that copy's layout and ran
`signoff run --only lvs` on it: LVS passes, as it should for a swap made in both views.

## Extraction for the dynamic rows

Until commit 2820954 the settle and image benches ran on signoff's own extraction of the
block with capacitance only (`parasitics = "c"`): 16,502 capacitors, 3,630 devices in the netlist of a local
`signoff sim` of the settle bench at tt (commit 7347e77). We tried signoff's RC extraction
first: 27,293 resistors and 50,597 capacitors in the same kind of run, with resistance on
every net. On it the
settle bench did not end within signoff's 30 minutes at tt. Outside signoff, 40 ns of the
same deck took 305 s on it, while 60 ns took 80 s on the capacitance-only netlist
(ngspice's rusage, one core each); ngspice spends the difference factoring a matrix with
1.16 million fill-in entries.

We compared the two once at tt (1.2 V, 27 C) on the settle figure. The same deck on the RC
netlist, run with ngspice outside signoff on one core, took 36.5 minutes and gave settle_ns 13.032 ns
(the zero-order-hold mode, with the spike after the step at 30 ns) and 1.254 ns in the
interpolated mode. The capacitance-only netlist gave 12.982 and 1.149 ns. The resistance
of VSS lowers the settled full-scale current from 10.745 to 10.721 mA and moves no
figure by more than 0.11 ns.

The block's benches now run on neither. `make block` extracts the block with Magic and
resistance on VSS and OUT alone, as the core is extracted, and names its nets from
signoff's own extraction ("ampdac: the envelope model", section Netlist). It costs what
the capacitance-only netlist costs, and unlike that netlist it shows the logic's ground
moving against the core's (section The logic's ground). The figures in the sections below
name the netlist they were measured on.

## Settle bench

The testbench ampdac_settle_tb (xschem, netlisted to a plain deck) runs one sequence of
codes in each mode. OUT is held at vdd by the source that senses its current, RF sits at
0.55 V from an ideal source, and CLK, D and INTERP come from ideal sources through
sg13g2_buf_1 cells of the kit. Every register of the logic starts at 0 by `.ic` on the
node that its Q follows, so one clock of warm-up serves. The first rising edge of CLK is
at 5 ns.

| Time (rising edge of CLK) | What happens |
|---|---|
| 5 ns | warm-up: the banks take 0 again, the input register takes 255 |
| 30, 55, 80, 105, 130 ns | INTERP = 0: both banks show 255, 0, 127, 128, 127 |
| 137.5 ns | INTERP rises, with D |
| 142.5 ns (fall) to 280 ns | INTERP = 1: each code 0, 255, 0, 127, 128, 127 comes as two half steps, bank B on the fall, bank A on the next rise |
| 295 ns | end, 2.5 ns after the last fall |

larvix.settling reads the output current, CLK and INTERP from the run's settle_trace.txt.
Every rising edge and every falling edge with INTERP high is a bank edge. The target of a
bank edge is the mean current over the last 1 ns before the next bank edge. An edge that
moves the target by more than 0.5 LSB is timed from the edge to the current's last exit
from the band of +-0.5 LSB around its target before the next bank edge. The LSB is the
span of the targets over 255, since the sequence holds codes 0 and 255. settle_ns is the
worst edge of both modes, and the script also prints the worst of each mode. A trace
whose current is still outside the band in the target window fails, as does a missing,
short or garbled trace. tests/test_settling.py holds a first-order step of time constant
tau against the hand figure tau ln(step / 0.5 LSB).

In the zero-order-hold mode the falling edge of CLK moves no bank, yet it still runs
through both clock trees. The script prints the largest excursion of the current from its
target after such an edge, up to the next bank edge, as feedthrough_lsb, with the edge in
its table. A trace without such an edge (INTERP high throughout) gets no figure and a line
that says so. The project's own row `feedthrough` in signoff/ampdac.toml holds it under
0.25 LSB at every corner, half the band, since the method's error grows near the band's
edge (case DR15 of the review table).

### Method and tolerance

At ngspice's default trapezoidal integration a settled current jumped by 4 LSB at a clock
edge (case DR12 of the review table). We ran the bench at tt (1.2 V, 27 C) on signoff's
capacitance-only netlist against a tight reference, trapezoidal integration at reltol
1e-5 with a step limit of 1 ns, and chose gear at the default tolerance with a step limit
of 5 ns. The sources' corners are breakpoints, so the step limit only bounds the steps
between edges.

| Integration | Run time (s) | Points | settle_ns | settle_zoh_ns | settle_interp_ns |
|---|---|---|---|---|---|
| trapezoidal, reltol 1e-5, step limit 1 ns (reference) | 1159 | 4727 | 12.947 | 12.947 | 1.084 |
| gear, default tolerance, step limit 5 ns (chosen) | 369 | 1173 | 12.982 | 12.982 | 1.149 |
| gear, reltol 2e-3 | 265 | 886 | 1.283 | 1.283 | 1.251 |
| gear, reltol 4e-3 | 258 | 759 | 1.351 | 1.283 | 1.351 |
| gear, trtol 20 | 274 | 816 | 1.279 | 1.279 | 1.235 |
| gear, trtol 20 and reltol 2e-3 | 279 | 697 | 1.414 | 1.414 | 1.367 |

The chosen method is 0.035 ns from the reference on settle_ns and 0.065 ns on the
interpolated mode's figure. Every looser setting was cheaper but lost the spikes at the
falling clock edge described below and read about 1.3 ns, 11.6 ns from the reference. The
runs were `signoff sim` of the bench of commit 7347e77 at tt (the chosen one) and ngspice
on the same deck and netlist with only the options changed, on one core each with other
runs beside them.

## Results

The table comes from the CI run of commit 2820954 on a clean clone, on the machine's eight
cores (`signoff run signoff/ampdac.toml` in `make test`), on the block's netlist with
resistance on VSS and OUT, and the picture from the same run's traces (`python -m
larvix.settleplot` on its run folders). Every run is at 1.08 V, as the row asks, with RF
driven from an ideal 0.55 V source (section Pins gives the drive that RF needs). In that
run drc, lvs and extraction of ampdac passed, the connectivity check passed (38 lines, 2 x
255 cells as the map puts them), the settling row and the project's feedthrough row were
met at every corner, and the stretch row block_area was met at 16,867 um2.

| Run | settle_ns | zero-order hold | interpolation | feedthrough_lsb | Edges judged | LSB (uA) |
|---|---|---|---|---|---|---|
| tt, 1.08 V | 1.843 | 1.843 | 1.740 | 0.0642 | 13 | 40.781 |
| ss, 1.08 V, 125 C | 2.224 | 2.224 | 2.176 | 0.0626 | 13 | 28.805 |
| ff, 1.08 V, -40 C | 1.411 | 1.411 | 1.370 | 0.0660 | 13 | 61.075 |
| sf, 1.08 V, 27 C | 1.801 | 1.777 | 1.801 | 0.0822 | 13 | 33.388 |
| fs, 1.08 V, 27 C | 1.975 | 1.975 | 1.856 | 0.0514 | 13 | 48.838 |

![Output current of the settle bench at the five corners, in each run's LSB](block_settle.png)

Both modes settle within 2.23 ns at every corner, against the row's 5 ns, each half step
of the interpolated mode timed from its own bank's edge. The spike after the falling edge
of the zero-order-hold mode is under 0.09 LSB, against the project's 0.25 LSB, and the
tight reference reads it about a third higher (section The method near the band). Edges
judged is 13 where the steps of 127 to 128 and back, and their half steps, moved their
targets by no more than 0.5 LSB. On signoff's capacitance-only netlist, in the CI run of
859fc8e, the same bench read settle_ns 1.22 to 1.87 ns and feedthrough_lsb 0.006 to 0.017
LSB. Before the change of section The change below, at commit c805b1b, the zero-order-hold
mode read 13.188 ns at ss and 13.042 ns at sf.

## Clock feedthrough

Until commit eafd9ef the zero-order-hold mode missed the settling row at ss and sf. The
falling edge of CLK moves no register in that mode, yet it still runs through both clock
trees, and about 0.45 ns after it a short spike sat on the output current. At 1.08 V it
reached 0.56 LSB at ss_1v08_125 and 0.60 LSB at sf_1v08_27. Where it left the band of
+-0.5 LSB, it did so after the step had settled, so settle_ns read the time to the falling
edge plus the spike, 13.19 ns at ss and 13.04 ns at sf. The tight reference at tt and 1.2
V had the same spike, so it was no solver error.

### Where the spike came from

The flow puts a port buffer (sg13g2_buf_1) on every output of the logic, and global
placement had scattered the 38 buffers over the block. The buffer of A_T[12] sat 61 um from
its pin, and that of A_T[3] three rows below the top edge. The net from a port buffer to
its pin is the one that drives the matrix, and on its way up it ran beside the leaf nets of
the clock trees. Below, `python -m larvix.feedthrough` (`make feedthrough` after a sign-off
run) on the design of commit eafd9ef gives each line's extracted capacitance to the clock
nets of the logic and to OUT (signoff's capacitance-only extraction), and its largest bump
at a falling edge of the zero-order-hold mode from a probe of the settle deck at
ss_1v08_125 that saves the lines. The probe is the deck of a local `signoff sim
signoff/ampdac.toml settle --corner ss_1v08_125 --at vdd=1.08` run, with the saves added.
The tool lists every clock net of a line; the table keeps the largest and the sum. The
last two columns come from the same tool and probe after the change below.

| Line | Units | Largest clock net before (fF) | All clock nets before (fF) | Bump before (mV) | All clock nets after (fF) | Bump after (mV) | To OUT (fF) |
|---|---|---|---|---|---|---|---|
| a_b[0] | 1 | clknet_2_1__leaf_clock_a 0.406 | 0.532 | -7.57 | 0.000 | +0.03 | 0.39 |
| a_b[1] | 2 | clknet_2_0__leaf_clock_a 0.130 | 0.273 | -4.43 | 0.000 | -0.04 | 0.73 |
| a_b[2] | 4 | xbank_a_4_dff_p_clkpos 0.021 | 0.051 | -2.40 | 0.000 | -0.02 | 1.55 |
| a_b[3] | 8 | clknet_2_0__leaf_clock_a 0.423 | 0.592 | -5.23 | 0.000 | -0.03 | 3.38 |
| a_t[1] | 16 | xbank_a_5_dff_p_clkneg 0.001 | 0.003 | -1.27 | 0.000 | -0.01 | 4.16 |
| a_t[2] | 16 | xbank_a_5_dff_p_clkpos 0.012 | 0.016 | -2.74 | 0.000 | -0.03 | 4.56 |
| a_t[3] | 16 | clknet_2_1__leaf_clock_a 1.383 | 1.543 | -14.37 | 0.000 | -0.02 | 4.15 |
| a_t[4] | 16 | xbank_a_4_dff_p_clkpos 0.040 | 0.128 | -3.83 | 0.000 | -0.05 | 4.46 |
| a_t[5] | 16 | clknet_2_1__leaf_clock_a 1.526 | 1.684 | -14.36 | 0.000 | -0.03 | 4.16 |
| a_t[6] | 16 | clknet_2_0__leaf_clock_a 0.665 | 0.944 | -10.41 | 0.002 | -0.13 | 4.16 |
| a_t[7] | 16 | clknet_2_1__leaf_clock_a 0.141 | 0.339 | -2.56 | 0.000 | -0.03 | 4.51 |
| a_t[8] | 16 | clknet_2_1__leaf_clock_a 0.284 | 0.353 | -3.62 | 0.000 | -0.08 | 4.23 |
| a_t[9] | 16 | - | 0.000 | -1.46 | 0.000 | -0.02 | 4.47 |
| a_t[10] | 16 | xbank_a_18_dff_p_clkpos 0.006 | 0.010 | -1.07 | 0.000 | -0.04 | 4.15 |
| a_t[11] | 16 | - | 0.000 | -0.82 | 0.000 | -0.02 | 4.69 |
| a_t[12] | 16 | xclkbuf_2_1_f_clock_b_net1 0.063 | 0.076 | +0.49 | 0.000 | -0.02 | 4.14 |
| a_t[13] | 16 | clknet_2_1__leaf_clock_a 0.028 | 0.047 | -1.41 | 0.000 | -0.02 | 5.67 |
| a_t[14] | 16 | xbank_a_13_dff_p_clkpos 0.003 | 0.005 | -0.70 | 0.000 | -0.06 | 4.48 |
| a_t[15] | 16 | clknet_2_1__leaf_clock_a 0.308 | 0.546 | -5.45 | 0.003 | +0.02 | 4.49 |
| b_b[0] | 1 | - | 0.000 | -0.43 | 0.000 | -0.03 | 0.39 |
| b_b[1] | 2 | clknet_2_2__leaf_clock_a 0.037 | 0.175 | -1.42 | 0.000 | -0.07 | 0.73 |
| b_b[2] | 4 | clknet_2_3__leaf_clock_b 0.004 | 0.004 | -0.84 | 0.000 | -0.04 | 1.55 |
| b_b[3] | 8 | clknet_2_3__leaf_clock_b 0.090 | 0.124 | -1.63 | 0.000 | -0.04 | 3.38 |
| b_t[1] | 16 | - | 0.000 | -0.35 | 0.001 | -0.03 | 4.16 |
| b_t[2] | 16 | - | 0.000 | -0.60 | 0.003 | -0.08 | 4.56 |
| b_t[3] | 16 | - | 0.000 | -0.33 | 0.000 | -0.03 | 4.15 |
| b_t[4] | 16 | - | 0.000 | -0.24 | 0.000 | -0.06 | 4.46 |
| b_t[5] | 16 | - | 0.000 | -0.78 | 0.000 | -0.03 | 4.16 |
| b_t[6] | 16 | clknet_2_3__leaf_clock_b 0.020 | 0.020 | -0.67 | 0.001 | -0.07 | 4.16 |
| b_t[7] | 16 | clknet_2_2__leaf_clock_b 0.213 | 0.346 | -2.44 | 0.000 | -0.03 | 4.51 |
| b_t[8] | 16 | clknet_2_2__leaf_clock_b 0.133 | 0.259 | -2.52 | 0.001 | -0.08 | 4.23 |
| b_t[9] | 16 | - | 0.000 | -0.32 | 0.000 | -0.04 | 4.47 |
| b_t[10] | 16 | - | 0.000 | -0.49 | 0.000 | -0.14 | 4.15 |
| b_t[11] | 16 | clknet_2_3__leaf_clock_b 0.009 | 0.009 | -0.35 | 0.000 | -0.05 | 4.69 |
| b_t[12] | 16 | - | 0.000 | -0.36 | 0.000 | -0.12 | 4.14 |
| b_t[13] | 16 | clknet_2_3__leaf_clock_b 0.473 | 0.604 | -5.20 | 0.000 | -0.04 | 5.67 |
| b_t[14] | 16 | xclkbuf_2_3_f_clock_b_net1 0.001 | 0.002 | -0.43 | 0.000 | -0.09 | 4.48 |
| b_t[15] | 16 | clknet_2_3__leaf_clock_b 0.030 | 0.063 | -0.98 | 0.001 | +0.03 | 4.49 |

The clock nets are every net of the logic whose name holds clk or clock: the tree's own
nets, the internal node of each clock buffer and the clock nodes inside each register.
A_T[3] and A_T[5] each took about 1.5 fF from one leaf net of bank A's clock and bumped
by 14 mV. Bank B's lines took 0.6 fF at most (b_t[13]).

### Hand estimate

The spike is a second computation from these capacitances and the clock edge's slope. A
clock net that falls at slope s pushes C s into a line, and the line's own capacitance
(the extraction's total plus the gates of its switches) turns that into a slope of the
line. The line reaches OUT through its wiring to OUT and the gate-drain overlap of each of
its switches, and a falling line pulls current from the source that holds OUT:

    i_OUT = - sum over lines of (C_out + n c_ov) x (sum over clock nets of C_clock s) / (C_total + n c_gate)

n is the line's count of units. The estimate is made at the falling edges where every
line is low (code 0), so every switch is off and its gate reaches OUT only through the
overlap. The probe's deck holds one more unit cell with its switch off, whose operating
point at the same corner gives c_ov = 0.604 fF (cgdol) and c_gate = 1.394 fF (cgdol +
cgsol + cgg). s is each clock net's steepest slope in the probe. With the LSB of that
run, 28.849 uA:

| Falling edge | Simulated spike | Hand estimate | Ratio |
|---|---|---|---|
| 17.684 ns | +0.559 LSB | +0.325 LSB | 0.58 |
| 67.684 ns | +0.553 LSB | +0.326 LSB | 0.59 |

The estimate is within a factor of 2 of the simulation and has the right sign, and the
tool fails outside that factor. It reads low: the lines with no clock coupling still
bumped by 0.3 to 1.5 mV (a_t[9], with none, by 1.46 mV), from nets that are not clock
nets, such as the registers' master latches, which take the next word at that edge. The
estimate leaves them out. A simulated spike twice as large would fail the comparison (a
ratio of 0.29); a spike half as large would not (1.16).

### The change

designs/ampdac/flow/place_outputs.tcl runs after global placement. It moves each port
buffer of a bank output under its pin, fixes it and keeps the resizer off it. The pins are
0.96 um apart and the buffer is 1.92 um wide, so neighbours alternate between the two top
rows, and bank B's buffers mirror bank A's. The net from a buffer to its pin is then a
vertical stub of 3 to 10 um with no clock wire beside it. What couples on the register's
side of a buffer stays there, since a buffer's output does not follow a few millivolts at
its input. The buffers are tied to the supplies before they are fixed, because a
dont-touch instance takes no later connection (the logic's sign-off failed its grid check
on that in a first build).

We tried the levers in order of cost. The clock tree's non-default rule on every clock
net (`-apply_ndr full` in the flow's CTS_ARGS, in the session of the block) left the
routed database as it was. Placing the port buffers was the next lever, and it was enough,
so spacing or shields on the output nets and slower clock edges were not tried.

| Attempt | What changed | feedthrough_lsb at ss | at sf | settle_ns at ss | at sf |
|---|---|---|---|---|---|
| before (eafd9ef) | nothing | 0.559 | 0.597 | 13.188 | 13.042 |
| 1 | `-apply_ndr full` on the clock tree | routed database unchanged, not simulated | | | |
| 2 | port buffers under their pins | 0.0173 | 0.0113 | 1.868 | 1.485 |

The before figures at ss come from a local `signoff sim` of the settle bench on the layout
of eafd9ef, and those at sf from ngspice on that run's deck and netlist with the sf model
section and 27 C, on one core. Attempt 2 is a local `signoff sim` at each corner, and a
local `signoff run signoff/ampdac.toml` gave the same figures. After the change every line
couples at most 0.003 fF to the clock nets and bumps by at most 0.14 mV, and the spike that
is left is under 0.02 LSB at every corner. The logic keeps SIGNOFF PASS in both modes with
its recorded figures within 2 % (runs/signoff.csv), its bank clocks stay within 38 ps of each
other ("ampdac_logic: the DAC's input register, decoder and banks", section Clock arrival
at the banks), and the block keeps clean DRC, LVS and extraction and passes the
connectivity check.

### The logic's ground

Until the block's benches ran on a netlist with resistance on VSS ("ampdac: the envelope
model", section Netlist), VSS was one ideal node in them, and nothing could show the
logic's ground moving against the core's. With resistance on VSS, the spike after the
falling edge in the zero-order-hold mode grew from 0.017 to 0.249 LSB at tt and 1.08 V,
and to 0.290 LSB at sf, past the project's 0.25 LSB (case GB1 of the review table). A run
of the settle deck that saved every piece of VSS showed where it came from. Over the 2 ns
after the falling edge at 17.66 ns, at code 0, the pieces of VSS under the core moved by at
most 0.04 mV and those under the logic by 3.1 mV (median; up to 10.5 mV). The four
TopMetal1 straps from the logic up to the core's VSS bar carried 4.8 mA at the peak and
dropped 0.2 mV, so the rest sat in the via stacks from the Metal1 rails up to the straps:
about 10 ohm each, if the 16 stacks share the current evenly. The port buffers that drive the bank lines sit on that
ground, so all 38 lines rose by 2.2 to 2.9 mV at code 0, and the gate-drain capacitance of
the 510 switches put the step on OUT.

We shortened the pitch of the logic's TopMetal1 straps twice (designs/ampdac/flow/pdn.tcl),
to 18.24 um and then to 9.12 um with the VDD and VSS straps alternating 4.56 um apart, so the
cells' rails reach a VSS strap within 4.6 um and the ground has four times the via stacks.
With resistance on VSS and OUT at 1.08 V, from `signoff sim` runs of the settle bench:

| Grid | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 4 VSS straps, pitch 36.48 um: feedthrough_lsb | 0.249 | 0.179 | 0.213 | 0.290 | 0.194 |
| 8 VSS straps, pitch 18.24 um: feedthrough_lsb | 0.113 | 0.094 | 0.110 | 0.143 | 0.103 |
| 16 VSS straps, pitch 9.12 um: feedthrough_lsb | 0.064 | 0.063 | 0.066 | 0.082 | 0.051 |
| 16 VSS straps, pitch 9.12 um: settle_ns | 1.843 | 2.224 | 1.411 | 1.801 | 1.975 |

The tt run with four straps was ngspice on the deck and netlist of the CI run of 245e7e5
with the block's netlist replaced, the other four a `signoff sim` on that layout, and each
later row one `signoff sim` on its layout. With resistance on OUT alone the spike at tt was
0.010 LSB, and with resistance on VSS alone 0.254 LSB. The logic keeps SIGNOFF PASS with
its recorded figures within 2 %, and its bank clocks stay within 33 ps of each other.

### The method near the band

The method was chosen at tt and 1.2 V (section Method and tolerance). On the changed design
we ran the tight reference once at ss_1v08_125 and sf_1v08_27 (trapezoidal at reltol 1e-5,
step limit 1 ns, ngspice on the decks and netlists of the attempt's `signoff sim` runs, one
core each with other runs beside them):

| Corner | Method | Run time | Points | settle_ns | settle_zoh_ns | settle_interp_ns | feedthrough_lsb |
|---|---|---|---|---|---|---|---|
| ss_1v08_125 | trapezoidal, reltol 1e-5, step limit 1 ns | 1571 s | 4611 | 1.846 | 1.846 | 1.732 | 0.0325 |
| ss_1v08_125 | gear, default tolerance, step limit 5 ns (chosen) | 395 s | 1114 | 1.868 | 1.868 | 1.863 | 0.0173 |
| sf_1v08_27 | trapezoidal, reltol 1e-5, step limit 1 ns | 1592 s | 4634 | 1.352 | 1.352 | 1.319 | 0.0341 |
| sf_1v08_27 | gear, default tolerance, step limit 5 ns (chosen) | 381 s | 1102 | 1.485 | 1.441 | 1.485 | 0.0113 |

feedthrough_lsb agrees within 0.015 LSB at ss and 0.023 LSB at sf, inside the 0.05 LSB
that case DR15 asks. settle_ns reads 0.022 ns long at ss and 0.133 ns long at sf, where the
interpolated mode's figure is 0.166 ns long. That is more than the 0.1 ns the method met at
tt, on the side that reads slow, with 3.5 ns left to the row's limit.

That check was made on signoff's capacitance-only netlist, where the spike came from the
clock's coupling alone. On the netlist with resistance on VSS and OUT the spike is the
logic's ground bounce (section The logic's ground), which is faster, and we ran the tight
reference again at both corners, the same way, on the `signoff sim` runs of the grid with
16 VSS straps:

| Corner | Method | Run time | Points | settle_ns | settle_zoh_ns | settle_interp_ns | feedthrough_lsb |
|---|---|---|---|---|---|---|---|
| ss_1v08_125 | trapezoidal, reltol 1e-5, step limit 1 ns | 1628 s | 4870 | 2.168 | 2.168 | 2.030 | 0.0954 |
| ss_1v08_125 | gear, default tolerance, step limit 5 ns (chosen) | 469 s | 1214 | 2.224 | 2.224 | 2.176 | 0.0626 |
| sf_1v08_27 | trapezoidal, reltol 1e-5, step limit 1 ns | 1656 s | 4948 | 1.681 | 1.681 | 1.609 | 0.1236 |
| sf_1v08_27 | gear, default tolerance, step limit 5 ns (chosen) | 471 s | 1201 | 1.801 | 1.777 | 1.801 | 0.0822 |

feedthrough_lsb agrees within 0.033 LSB at ss and 0.041 LSB at sf, inside case DR15's 0.05
LSB, but the chosen method reads the spike about a third low, and the tight reference's
0.124 LSB at sf is the figure to hold against the row's 0.25. On the grid with 8 VSS
straps the spike at sf was 0.226 LSB by the tight reference and 0.143 by the chosen method,
0.083 apart, past what DR15 allows. There gear at reltol 1e-4 read 0.229 LSB (1061 s,
2952 points), so a spike that comes near the row again needs that tolerance in the bench.
settle_ns reads 0.056 ns long at ss and 0.120 ns long at sf, on the side that reads slow.

## Image bench

With INTERP high the block is a 2-fold interpolating DAC. Bank B takes each word on the
falling edge of CLK and bank A the same word on the next rising edge, so matrix B's copy of
the output leads matrix A's by the clock's low phase plus the difference of the two paths'
delays. We call that delay tau. The sum of two copies tau apart carries each component at f
with the factor |cos(pi f tau)|, so the image at 35 MHz of a 5 MHz tone drops against the
tone by 20 log10(|cos(pi 5 MHz tau)| / |cos(pi 35 MHz tau)|), 14.03 dB at tau = 12.5 ns
("The DAC's image: sinc theory"). With INTERP low both banks take the word on the rising
edge, the block is one zero-order hold, and the image sits at -16.9 dBc by the sinc theory.
The specification's image row asks for 10 dB between the two.

### Duty cycle and the tau budget

The block accepts a CLK that is high for 49 to 51 % of its period at the pin. tau grows
with the low phase up to the image's null at 14.29 ns, so 51 % is the end of the range that
shortens tau, and the image bench runs there.

| Term | tau (ns) | Image gain by theory (dB) |
|---|---|---|
| low phase at 51 % high | 12.25 | 12.91 |
| less 0.3 ns of skew between the banks, budgeted | 11.95 | 11.75 |
| the row | | 10.00 |

The logic's bank clocks differ by at most 38.3 ps at the slow corner ("ampdac_logic: the
DAC's input register, decoder and banks", section Clock arrival at the banks). The rest of
the 0.3 ns budget is for the registers, the port buffers and the straps, and the bench
measures tau through all of them. The 1.75 dB left between 11.75 dB and the row is for the
two matrices' mismatch and for glitches. A gain difference e between the matrices leaves
at most e/2 of the zero-order-hold image beside the interpolated one, -69.0 dBc for e =
0.5 %, against about -29.9 dBc, so that much mismatch moves the gain by under 0.1 dB.
Glitches are in the bench.

### The bench

The testbench ampdac_image_tb (xschem, netlisted to a plain deck, written by
larvix.blockbench) drives a full-scale 5 MHz tone, 8 codes a period (128, 218, 255, 218,
128, 37, 0, 37), at 40 MHz, with CLK high 51 % of its period at its source. OUT is held at
vdd by the source that senses its current, RF sits at 0.55 V, and CLK, D and INTERP come
from ideal sources through sg13g2_buf_1 cells of the kit, as in the settle bench. Every
register starts at 0 by `.ic`. Both modes share one deck and its warm-up.

| Time (at the sources) | What happens |
|---|---|
| 5 ns | first rising edge of CLK, which takes the first code |
| 5 to 77.5 ns | three clocks of warm-up |
| 77.5 to 277.5 ns | INTERP = 0: one period of the tone, the zero-order-hold window |
| 287.5 ns | INTERP rises, 7.5 ns after a rising edge, as D changes |
| 297.75 ns | the first falling edge with INTERP high: bank B takes its first word |
| 302.5 to 502.5 ns | INTERP = 1: one period of the tone, the interpolated window |
| 505 ns | end |

larvix.image reads the output current, CLK and INTERP from the run's image_trace.txt. It
finds the windows from CLK at the block's pin, 2.5 ns before a rising edge, about 0.19 ns
later than at the source. Each window is resampled at 200,000 uniform points (1 ps apart),
and a DFT gives the tone at bin 1 and the image at bin 7. image_dbc_zoh and
image_dbc_interp are the image against the tone in each window, and image_gain_db their
difference. tau_ns is the mean delay from bank B's half step after each falling edge to
bank A's after the next rising edge, each at the midpoint of its half step, over the 8 code
steps of the interpolated window. theory_gain_db is the sinc theory at that tau, and the
script also prints tau_spread_ns (the spread of the 8 delays), theory_zoh_dbc and
clk_duty_pct, the clock's high phase at the pin. A window that is not a whole number of
the tone's periods fails, as does a missing, short or garbled trace, a clock period more
than 1 % off 25 ns, or an INTERP that changes inside a window. tests/test_spectrum.py
holds the DFT of an ideal zero-order-hold staircase, built in numpy, within 0.05 dB of the
sinc theory and an ideal interpolated one within 0.05 dB of the theory at its tau.

### The method against the tight reference

The bench runs with the settle bench's method, gear at the default tolerance with a step
limit of 5 ns. We ran it once against the tight reference at tt, trapezoidal integration at
reltol 1e-5 with a step limit of 1 ns: ngspice on the deck and netlist of a local
`signoff sim` run at tt, which gave the figures of the table below, on one core with other
runs beside it.

| Integration | Run time (s) | Points | image_dbc_zoh | image_dbc_interp | image_gain_db | tau_ns | theory_gain_db |
|---|---|---|---|---|---|---|---|
| trapezoidal, reltol 1e-5, step limit 1 ns (reference) | 1929 | 7799 | -16.906 | -29.846 | 12.940 | 12.253 | 12.927 |
| gear, default tolerance, step limit 5 ns (chosen) | 585 | 1898 | -16.905 | -29.930 | 13.025 | 12.272 | 13.005 |

The two gains agree within 0.085 dB, inside the 0.1 dB we asked of the method, and the
zero-order-hold images within 0.001 dB. The chosen method reads the gain high by that much,
with 2.9 dB to the row. tau differs by 19 ps, and each run's gain lies within 0.02 dB of
the theory at its own tau.

That check ran on signoff's capacitance-only netlist. We ran it once more at tt on the
netlist with resistance on VSS and OUT, the grid with 16 VSS straps, with ngspice on the
deck of a local `signoff sim` run and that netlist, one core each with other runs beside
them:

| Integration | Run time (s) | Points | image_dbc_zoh | image_dbc_interp | image_gain_db | tau_ns | theory_gain_db |
|---|---|---|---|---|---|---|---|
| trapezoidal, reltol 1e-5, step limit 1 ns (reference) | 3029 | 8238 | -16.906 | -29.853 | 12.947 | 12.252 | 12.922 |
| gear, default tolerance, step limit 5 ns (chosen) | 803 | 2028 | -16.904 | -29.821 | 12.917 | 12.244 | 12.887 |

The gains agree within 0.030 dB and tau within 8 ps.

### Results

The table comes from the CI run of commit 2820954 on a clean clone (`signoff run
signoff/ampdac.toml` in `make test`, nproc 8), on the block's netlist with resistance on
VSS and OUT, and the picture from the same run's tt trace. Both were made by `python -m
larvix.imageplot` on that run's folders. The image row has no supply of its own, so each
corner runs at its own. skew is tau less the low phase of CLK at the pin.

| Run | image_dbc_zoh | image_dbc_interp | image_gain_db | tau_ns | theory_gain_db | CLK high at the pin (%) | skew (ps) | Run time (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.20 V, 27 C | -16.90 | -29.82 | 12.92 | 12.244 | 12.89 | 51.00 | -6.7 | 984 |
| ss, 1.08 V, 125 C | -16.91 | -29.88 | 12.97 | 12.255 | 12.93 | 50.99 | +1.0 | 981 |
| ff, 1.32 V, -40 C | -16.90 | -29.88 | 12.98 | 12.262 | 12.96 | 50.99 | +9.6 | 967 |
| sf, 1.08 V, 27 C | -16.91 | -29.90 | 13.00 | 12.263 | 12.97 | 51.01 | +16.6 | 729 |
| fs, 1.08 V, 27 C | -16.91 | -29.80 | 12.89 | 12.236 | 12.85 | 50.98 | -18.8 | 718 |

![Spectrum of the image bench at tt in both modes, with the sinc theory marked](block_image.png)

The row is met at every corner with 2.8 dB to spare, and each gain lies within 0.05 dB of
the theory at its measured tau. The zero-order-hold image is within 0.01 dB of the sinc
theory's -16.90 dBc. The measured skew, at most 19 ps either way, is under a tenth of the
budget, and the 8 delays of a run spread by at most 0.088 ns. Neither mismatch nor glitches
show beside the theory, so the 1.75 dB kept for them is unused at nominal. The picture
shows the images at 45 and 75 MHz on their theory as well. The components at 10 to 30
MHz, -55 dBc and below in both modes, are mostly the rounding of the 8 codes, whose own
DFT puts 10, 15 and 20 MHz at -54 dBc before the hold's sinc. On signoff's
capacitance-only netlist, in the CI run of 4db03a3, the gains read 12.92 to 13.03 dB.

## Budget

The ramp bench and the netlist with resistance on VSS and OUT raised the cost. In the CI
run of commit 7c2198d (clean clone, empty HOME, nproc 8, nothing else on the machine)
.ci/run took 2215 s, 36.9 minutes of CI's 60, and larvix.budget printed, in core-minutes:
image 5 runs 68.1, settle 5 runs 46.7, static 45 runs 35.9, ramp 3 runs 25.3, the
halve_msb_segment fault's 5 static runs 3.6, the prediction's Monte Carlo 10.3, the logic's
flow 1.2 (CPU) and its sign-off 4.3, 195.5 in all. An image run took 808 to 834 s and a
settle run 549 to 575 s, against 384 to 418 s and 255 to 277 s on the capacitance-only
netlist in the CI run of 245e7e5. A settle run alone took 371 s on the new netlist and 369
s on the old one, so the new netlist costs about twice as much only when eight runs share
the machine; its matrices are larger and the runs slow each other. The ramp's two decks
took 722 and 748 s side by side and its static part 47 s. signoff queues its runs in the
order of the specification's rows, and model_ramp comes after image there, so the ramp
starts after the settle runs and not first as planned; its decks still end before the last
image runs. The projection gave 36.9 minutes on eight cores and 103.6 on two, from a
serial part of 6.2 minutes. On eight cores that is within the 45 minutes we plan for; on
two cores CI would fail on time. In the CI run of 2820954, with a tight-reference run
beside it, the same benches summed 208.5 core-minutes and .ci/run took 2179 s.

The image bench is the most expensive bench per run. In the CI run of commit 4db03a3 (clean
clone, empty HOME, nproc 8) .ci/run took 1686 s, 28.1 minutes of CI's 60, and
larvix.budget printed, in core-minutes: image 5 runs 41.3, static 45 runs 41.3, settle 5
runs 26.1, the halve_msb_segment fault's 5 static runs 4.0, the prediction's Monte Carlo
12.3, unit 0.1, the logic's flow 2.4 (CPU) and its sign-off 5.1, 132.7 in all. An image run
took 487 to 507 s with eight runs side by side, the longest single run of CI. The DAC's
sign-off took 1296 s. The projection gave 28.0 minutes on eight cores and 70.4 on two, from
a serial part of 5.8 minutes. On eight cores that is within the 45 minutes we plan for. On
two cores it is over CI's 60 minutes by about 10, and the sum is over the 80 core-minutes
planned by the image bench's share and over the 120 that two cores give in an hour, so
larvix.budget would fail on a machine of two cores. The
image bench is run as planned: one deck for both modes with one warm-up, one period of the
tone a mode, gear at the default tolerance, and the trace of the current, CLK and INTERP
alone. A machine of two cores would need the levers named below, or the image and settle
benches at fewer corners, which the specification's rows do not allow.

In the CI run of commit 859fc8e (clean clone, empty HOME, nproc 8) .ci/run took 1446 s,
24.1 minutes of CI's 60. larvix.budget printed, in core-minutes: static 45 runs 52.4,
settle 5 runs 28.1, the halve_msb_segment fault's 5 static runs 5.1, the prediction's
Monte Carlo 14.7, unit 0.1, the logic's flow 2.7 (CPU) and its sign-off 5.6 (42 s on eight
cores), 108.7 in all. The DAC's sign-off took 1011 s. A run is slower with eight side by
side than with two: a static sweep took 70 s on average against about 55 s in the two-core
runs of c805b1b, and a settle run 5.6 minutes against 5.2. The plan's 80 core-minutes were
set on two cores, so the sum is printed against them but the wall time now decides.

larvix.budget projects the wall time from the run's phases, the groups of runs that a
queue runs side by side: the sign-off's spec runs, each fault's runs and each batch of the
prediction's Monte Carlo. The serial part is the wall time since .ci/run started (its
stamp, build/test.start) less the phases' spans: 6.3 minutes in that run, the tests, the
layouts, the flow, drc, lvs and extraction, and the faults' builds. The first projection,
serial part plus the larger of core time over the cores and the longest run for each
phase, gave 19.3 minutes on eight cores against the 24.1 that the run took. Two things
were missing. signoff queues its runs in the order of the specification's rows, so the
five settle runs start after the 45 static sweeps and, on eight cores, three cores wait
for the last 5.8 minutes of the spec check (a span of 766 s against 604 s of core time
over the cores). We ordered the [[bench]] entries longest first, as planned, but the run
folders show every static sweep starting before the first settle run, so that order does
not reach the queue. And the fault's sign-off runs its sweeps two at a time, so its five
sweeps of about a minute spanned 182 s. The projection now takes each phase's runs in their
order of start, each on the first core that is free, and holds a phase that never ran as
many runs at once as the machine has cores to its own limit. On the same run folders it
gives 24.0 minutes on eight cores and 59.5 on two. In the CI run of commit 12fc88d, with
the projection in place, .ci/run took 1457 s (24.3 minutes) and larvix.budget projected
24.2 minutes on eight cores and 59.7 on two, from a serial part of 6.2 minutes. It fails
when the projection for the machine's own cores passes 60 minutes, and when the summed core
time passes 60 minutes on each of the machine's cores. That cap was a fixed 120
core-minutes, 60 minutes on two cores. The next CI run, of commit 6dd3fe1 on eight cores,
took 1554 s and summed 120.1 core-minutes for the same runs (a settle run 6.7 to 7.4
minutes, against 6.0 to 6.8 in the run before), and failed that fixed cap while its
projection on eight cores was 25.8 minutes. The run times of one commit vary by about 10 %
between runs on this machine.

On two cores that is at the limit, from run times measured on eight and so on the slow
side: the two-core runs of c805b1b to eafd9ef took 3217 to 3517 s. The levers left are
the queue's order, which is signoff's (the settle runs first would save 2.2 minutes on
two cores and 2.2 on eight, by the same schedule on the same run times), and pruning the core's VSS and OUT network for the static
sweeps. rshunt was on the static sweeps already. Both modes of the settle bench share one
deck with one warm-up clock, since every register starts from `.ic`. The settle codes run
as one sequence of 295 ns. Gear at the default tolerance is the cheapest method that the
tight reference accepts. A first version of 320 ns with a step limit of 1 ns took 382 s at
tt; 295 ns with a step limit of 5 ns takes 369 s, since the clock edges set the steps.
ngspice's device bypass left a 60 ns run of the settle bench at 90 s, and a looser reltol
on the static sweeps moved their curves by 1.7e-4 LSB and saved nothing; neither is in the
decks. Pruning the inner nodes of the core's VSS and OUT network (9,402 of them to 1,186,
exact at DC) took one static sweep at tt from 52.9 to 45.5 s, on one core beside other
runs, and moved its curve by 1.2e-5 LSB. Its factor time barely moved (16.0 to 14.9 s), so
part of that gain may be the machine's load. It is not in the deck: it needs the
comparison at five corners and two samples that rshunt had.

The rest is time the solver needs. On the capacitance-only netlist the settle bench spends
86 % of its time in device evaluation (55.5 of 64.4 s of a 60 ns run), for 3,630 devices
at 5.4 Newton iterations a point. The logic's 46 registers hold about 1,470 of them.
