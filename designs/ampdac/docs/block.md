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
routed netlist and the block's schematic and settle bench (larvix.blockschematic,
larvix.blockbench), and larvix.layout.block draws the layout from the core's GDS and the
logic's routed GDS (build/gds/ampdac.gds).

![ampdac: the core above, the routed logic below](ampdac.png)

## Pins

| Pin | Direction | Layer | Where | Function |
|---|---|---|---|---|
| OUT | inout | Metal4 | bus along the core's top edge | output current, held at vdd by the RF load's DC path |
| RF | in | Metal4 | shared strap on the core's centre line | gates of all current sources: DC bias and carrier |
| VDD | supply | TopMetal2 | bar across the logic | the logic's supply, 1.2 V |
| VSS | supply | TopMetal2 | bar near the core's top edge | sources, dummies, shields, substrate ties and the logic's ground |
| CLK | in | Metal2 | middle of the logic's bottom edge | code clock, 40 MHz |
| D[7:0] | in | Metal2 | logic's bottom edge, beside CLK | amplitude code, taken on the rising edge |
| INTERP | in | Metal2 | logic's bottom edge, beside CLK | 1: bank B on the falling edge; 0: on the rising edge |

INTERP must change with D, a quarter period or more after the rising edge of CLK and
before the falling one (the logic's page, section Ports).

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

The logic's four VSS straps (TopMetal1) run up to a TopMetal1 bar under the core's VSS
plane, so the logic and the core share one ground, which also ties the substrate. The four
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

The settle bench runs on signoff's own extraction of the block with capacitance only
(`parasitics = "c"`): 16,502 capacitors, 3,630 devices in the netlist of a local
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

## Settle bench

The testbench ampdac_settle_tb (xschem, netlisted to a plain deck) runs one sequence of
codes in each mode. OUT is held at vdd by the source that senses its current, RF sits at
0.55 V, and CLK, D and INTERP come from ideal sources through sg13g2_buf_1 cells of the
kit. Every register of the logic starts at 0 by `.ic` on the node that its Q follows, so
one clock of warm-up serves. The first rising edge of CLK is at 5 ns.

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

The table comes from the CI run of commit c805b1b on a clean clone, held to two cores
(`signoff run signoff/ampdac.toml` in `make test`), and the picture from the same run's
traces (`python -m larvix.settleplot` on its run folders). Every run is at 1.08 V, as the
row asks. In that run drc, lvs and extraction of ampdac passed, the connectivity check
passed (38 lines, 2 x 255 cells as the map puts them), and the stretch row block_area was
met at 16,867 um2.

| Run | settle_ns | zero-order hold | interpolation | Edges judged | LSB (uA) |
|---|---|---|---|---|---|
| tt, 1.08 V | 1.624 | 1.624 | 1.484 | 14 | 40.874 |
| ss, 1.08 V, 125 C | 13.188 | 13.188 | 1.820 | 13 | 28.849 |
| ff, 1.08 V, -40 C | 1.247 | 1.247 | 1.132 | 15 | 61.280 |
| sf, 1.08 V, 27 C | 13.042 | 13.042 | 1.467 | 15 | 33.455 |
| fs, 1.08 V, 27 C | 1.732 | 1.732 | 1.575 | 15 | 48.963 |

![Output current of the settle bench at the five corners, in each run's LSB](block_settle.png)

The interpolated mode settles within 1.82 ns at every corner, each half step timed from
its own bank's edge. The zero-order-hold mode settles as fast at tt, ff and fs, but at ss
and sf its figure is about 13 ns against the row's 5 ns, for the cause below. The row
fails and stands on signoff/pending. Edges judged is under 15 where a step of 127 to 128
or back moved its target by no more than 0.5 LSB.

### The zero-order hold fails at the falling clock edge

In the zero-order-hold mode the falling edge of CLK moves no register output, yet about
0.45 ns after it a short spike of about 0.1 ns sits on the output current. At tt and 1.2 V
it swings by +-31 uA, 0.74 LSB. At 1.08 V it stays inside the band of +-0.5 LSB at tt, ff
and fs and leaves it at ss and sf. Where it leaves the band, the current leaves it after
the last edge that moved it, so settle_ns reads the time to the falling edge plus the
spike, about 13 ns. The tight reference at tt and 1.2 V has the same spike at all four of
the mode's large steps, so it is no solver error.

A probe of the control lines in a 50 ns run at tt and 1.2 V (the same netlist, ngspice
outside signoff) showed every line of bank A bump by 0.4 to 16 mV at the falling edges at
17.6 and 42.6 ns, most on A_T[3] and A_T[5], while no register changed. The lines reach
OUT through the switches' gate-drain capacitance and 4 to 6 fF of wiring each, so 38
lines bumping together put the spike on OUT. In the capacitance-only netlist A_T[3] and
A_T[5] each couple 1.4 to 1.5 fF to one leaf net of bank A's clock tree
(clknet_2_1__leaf_clock_a), against 67.6 fF of wiring capacitance on A_T[3] besides its
16 switch gates, which accounts for their 13 to 16 mV. In the interpolated mode the
falling edge is a bank edge, and the spike falls inside that edge's own settling.

We tried the clock tree's non-default rule on every clock net (`-apply_ndr full` in the
flow's CTS_ARGS): the routed database came out the same as before, so that is not the
lever. The settling row stays on signoff/pending with its figures. The next steps are to
keep the output routes inside the logic off the clock leaf nets (a routing blockage, or a
pin order that shortens them) or to hold the lines with stronger drivers, and then to run
the bench again.

## Budget

In the same CI run (commit c805b1b, two cores, empty HOME) .ci/run took 3217 s, within
CI's 60 minutes. larvix.budget printed, in core-minutes: static 45 runs 40.8, settle 5
runs 26.1, the halve_msb_segment fault's 5 static runs 7.7, the prediction's Monte Carlo
12.8, unit 0.1, the logic's flow 1.2 (CPU) and its sign-off 3.7 (111 s on two cores),
92.4 in all against 80 planned and 120 at most. The DAC's sign-off took 42.5 minutes of
the run. A settle run took about 5.2 minutes on one core.

The 12.4 core-minutes over the plan are the settle bench's: without it the run stays at
66.3. We took the levers in order. rshunt was on the static sweeps already. Both modes
share one deck with one warm-up clock, since every register starts from `.ic`. The settle
codes run as one sequence of 295 ns. Gear at the default tolerance is the cheapest method
that the tight reference accepts. A first version of 320 ns with a step limit of 1 ns took
382 s at tt; 295 ns with a step limit of 5 ns takes 369 s, since the clock edges set the
steps. ngspice's device bypass left a 60 ns run of the settle bench at 90 s, and a looser
reltol on the static sweeps moved their curves by 1.7e-4 LSB and saved nothing; neither
is in the decks. Pruning the inner nodes of the core's VSS and OUT network (9,402 of them
to 1,186, exact at DC) took one static sweep at tt from 52.9 to 45.5 s, on one core beside
other runs, and moved its curve by 1.2e-5 LSB. Its factor time barely moved (16.0 to
14.9 s), so part of that gain may be the machine's load. It is not in the deck: it needs
the comparison at five corners and two samples that rshunt had, and it is the next lever
for the static bench.

The rest is time the solver needs. On the capacitance-only netlist the settle bench spends
86 % of its time in device evaluation (55.5 of 64.4 s of a 60 ns run), for 3,630 devices
at 5.4 Newton iterations a point. The logic's 46 registers hold about 1,470 of them.
Another lever is the tail of the sign-off's queue. signoff runs the settle bench after all 45
static sweeps, so on two cores the fifth settle run ran alone for 5.3 minutes while the
other core waited.
