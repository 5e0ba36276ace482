# ampdac: the envelope model

The envelope model `ampdac_envelope` stands in for the amplitude DAC in a simulation of the
whole transmitter, where the block's 3,626 extracted devices would cost about a second a
simulated nanosecond. It is a Verilog-A module with the block's pins. It registers D as the
logic does, hands each word to its two banks on their clock edges in both INTERP modes,
and sinks the sum of the two banks' currents on OUT after a first-order settling. Each
bank's current comes from a table that we characterise on the extracted core at tt, so the
model carries the core's own steps and the IR drop of its VSS plane. We build it with
OpenVAF, and the ramp bench holds it against the extracted block.

## Using it in ngspice

`make veriloga` builds build/veriloga/ampdac_envelope.osdi from
designs/ampdac/veriloga/ampdac_envelope.va and its table, ampdac_envelope_table.vams. An
ngspice deck loads the library and names the model, and the instance takes the block's
pins in the block's order:

    .control
    pre_osdi build/veriloga/ampdac_envelope.osdi
    .endc
    .model dac ampdac_envelope
    Ndac out rf vdd 0 clk d7 d6 d5 d4 d3 d2 d1 d0 interp dac

An instance of the block (`xdac out rf vdd 0 clk d7 ... d0 interp ampdac`) becomes the
model by its first letter and its last word. The xschem symbol
designs/ampdac/xschem/ampdac_envelope.sym has the block's pins where ampdac.sym has them,
the bus D[7:0] among them, most significant bit first. OpenVAF lists a vector port's bits
from index 0 whatever its declared range, so the model takes the bus as eight scalar pins,
D7 first.

| Pin | Direction | What the model does with it |
|---|---|---|
| OUT | out | sinks the output current to VSS, whatever its voltage |
| RF | in | nothing: the tables hold the current at the RF bias of 0.55 V |
| VDD | inout | sets the logic threshold at half of V(VDD, VSS); draws no current |
| VSS | inout | the reference of every input and the return of OUT |
| CLK | in | code clock: D is registered on its rising edge, bank A takes the word on the next |
| D[7:0] | in | amplitude code, D[7] the most significant bit |
| INTERP | in | 1: bank B takes the word on the falling edge of CLK; 0: on the rising edge |

| Parameter | Default | Meaning |
|---|---|---|
| tau | 0.296 ns | time constant of the output's settling |
| hold | 1 fF | capacitance of each latch node |
| gate | 1 mS | conductance of an open latch (1 ps with hold) |
| leak | 1 pS | leakage of a latch node to ground; a closed latch drifts 0.1 % in 1 us |
| edge_width | 20 mV | voltage over which a clock or an input switches |

tau comes from the settle bench at tt and 1.08 V, where a full-scale step settled to 0.5
LSB in 1.843 ns (the CI run of 2820954, "ampdac: the amplitude DAC block", section Results).
A first-order step of 255 LSB takes tau ln(510) to reach 0.5 LSB, so tau = 1.843 ns /
6.23 = 0.296 ns. The model's own step reproduces that figure within 5 %
(tests/test_envelope.py).

## What it models

The model has the logic's three registers, the input register and the two banks, each a
flip-flop of eight bits. With INTERP low both banks take the registered word on the rising
edge of CLK. With INTERP high bank B takes it on the falling edge, half a period before
bank A, so the output steps twice a period as the block's does. Bank B's clock is CLK xor
INTERP, as in the logic, so a change of INTERP can clock bank B once, as the logic's page
describes ("ampdac_logic: the DAC's input register, decoder and banks", section Ports).
Every register starts at 0 at the start of a transient, as the block's benches start the
block's.

The output current is the sum of bank A's table at bank A's code and bank B's table at bank
B's code, in the first-order settling of tau after each change. In a `.op` or `.dc`
analysis no clock edge exists, so there both banks show the code on D, which makes a
static transfer curve a one-line `.dc` sweep.

## What it leaves out

| Left out | Size in the block, where measured |
|---|---|
| the spike on OUT at a falling clock edge that moves no bank (clock feedthrough and the logic's ground) | 0.051 to 0.082 LSB at 1.08 V over five corners in the CI run of 2820954; the tight reference reads about a third more |
| glitches between the segments and binary bits at a code step | not measured apart from the settling |
| the delay from CLK to the current: the middle of a step comes 1.06 ns after the CLK edge at the pin in the block (1.00 to 1.13 ns) and tau ln 2 = 0.21 ns after it in the model | the 18 steps of more than 100 uA in the second deck of the ramp run below |
| mismatch: the tables hold one extracted core without mismatch | 40 samples of the static bench |
| corners, supply and temperature: the tables hold tt, 1.2 V and 27 C | the static and settle benches at five corners |
| the output's dependence on V(OUT) and on the RF gate voltage | RF and OUT are held as in the static bench |
| the current drawn from VDD by the logic | |

A system designer who needs a corner builds another table with `make envelope-table` on a
deck edited to that corner; the model takes its table at build time.

## The table

`make envelope-table` (larvix.envelope) runs two `.dc` sweeps of the extracted core
(build/pex/ampdac_core.spice, the netlist of the static bench) at tt, 1.2 V and 27 C, OUT
at vdd and RF at 0.55 V. The first drives bank A's 19 controls with the code 0 to 255 and
holds bank B's at 0, the second the other way round. Each bank's table is its own sweep
less half the current at codes 0 and 0, which both sweeps hold (0.02 uA), so the two
tables add up to that current when both banks hold 0. The tables are written in uA with
two decimals, 2.4e-4 LSB, into ampdac_envelope_table.vams, a generated file that we
commit. In CI `make test` characterises the core of its own run again into build/veriloga,
and signoff's rebuilt check holds the committed table equal to it.

The static part of the ramp bench compares the sum of the two tables with a sweep of both
banks together at every code (model_error_dc_lsb in the run below), so the shared VSS
plane couples the two matrices by far less than the model's resolution, and two sweeps
serve.

`make envelope-check`, which `make test` runs after the sign-off, holds the committed
table against a second route, the static bench of the same sign-off run at tt: the sum of
both tables at code 128 against the static sweep's current there, in that sweep's LSB,
within 0.01 LSB (tests/test_envelope.py holds 0.0099 and 0.0101 LSB of difference either
way, and a run without its sweep).

## How the model is built

OpenVAF as installed runs the statements of an `@(cross)` event at every evaluation, not
only at the crossing: a handler that only records the time ran at every time point of a
test. We wrote the registers first as edge-triggered variables, and bank A held 255 before
the edge that loads it, with its value alternating from one time point to the next (case OV1 of the
review table, doc/design_review.rst). The model therefore holds each register bit on two
internal nodes, a master latch and a slave latch, each a capacitor that a conductance ties
to its input while its clock is at the open level. A master opens below 40 % of VDD and a
slave above 60 %, each over edge_width, so the master has closed before the slave opens,
and the simulator keeps the state as it keeps any node voltage.

## The ramp bench

The row model_ramp of the specification asks for the largest difference between the model
and the extracted block on a code ramp, at most 0.5 LSB at tt. The bench has two parts,
and `python -m larvix.ramp`, the bench's command in signoff/ampdac.toml, runs both and
prints the worst as model_error_lsb with the code where it occurs.

The transient part (ampdac_ramp_tb, xschem, netlisted to a plain deck) runs the extracted
block and the model side by side on the same buffered CLK, D and INTERP, each OUT held at
vdd by its own source, at 40 MHz with INTERP high. The codes are both sides of every one
of the 15 segment boundaries, 0, 15, 16, 31, 32 ... 240, 255, so every thermometer segment
and every binary bit turns on and off once against the model (case SR1). They run in two
decks of 16 codes, 0 to 127 and 128 to 255, which the command starts side by side and
which differ only in D[7]. Bank B takes each code on a falling edge and bank A on the next
rising one, so the bench compares 33 windows a deck: each bank edge's window is the last 1
ns before the next bank edge, where the banks hold either one code or two neighbouring
ones. The command first holds the model's window to its own table at the codes of that
window (within 0.05 LSB), which fails a trace whose windows have slipped against the
codes. The block's netlist has resistance on VSS and OUT (section Netlist below), and the
method is the settle bench's, gear at the default tolerance with a step limit of 5 ns.

The static part (ampdac_ramp_dc_tb) sweeps the code 0 to 255 on the extracted core, both
banks on the same code, and on the model's D in one `.dc`. The LSB of both parts is the
core's (I(255) - I(0)) / 255 from this sweep.

| Figure | What it is |
|---|---|
| model_error_lsb | the worst of both parts, model less block, in LSB (the row's figure) |
| model_error_code | its code: the code of the sweep, or bank B's code in the window |
| model_error_dc_lsb, model_error_ramp_lsb | the worst of each part |
| lsb_ua, full_scale_ma | the core's LSB and current at code 255 in the static part |
| ramp_full_scale_ma | the block's current with both banks at 255 in the transient part |

tests/test_ramp.py holds the command's figures on made-up traces: an error of 0.499 and
0.501 LSB at one window, the worst of two codes in both orders and of the two parts in
both orders, a trace that ends before a code's window, a model off its table, and
garbled, short or missing traces and sweeps.

### Results

The figures come from the CI run of commit 2820954 on a clean clone, nproc 8 (`signoff run
signoff/ampdac.toml` in `make test`), and the picture from the same run's folder (`python -m
larvix.rampplot` on it). The model in that run had tau = 0.255 ns, which moves no window's
figure, since every window ends 12.5 ns after its edge.

| Figure | Value |
|---|---|
| model_error_lsb | 0.0011 LSB, at code 128 |
| model_error_ramp_lsb | 0.0011 LSB |
| model_error_dc_lsb | 0.00023 LSB |
| lsb_ua | 42.041 uA |
| full_scale_ma | 10.7206 mA |
| ramp_full_scale_ma | 10.7206 mA |
| run time | 674 and 656 s for the two decks side by side, 30 s for the static part |

![The envelope model less the block at every compared code, tt](envelope_ramp.png)

The model meets the row by a factor of 400. The transient windows differ from the model by
at most 0.0011 LSB at the end of each half period, both where the banks hold one code and
where they hold two, so the block's settled current is the sum of the two single-bank
tables to that precision. The largest difference sits at the first step of the second deck,
from codes 0 and 0 to 0 and 128, the largest step of the bench. The static part differs by
at most 0.00023 LSB, the tables' rounding to 0.01 uA. In the same run `make envelope-check`
read the table at code 128 within 0.00004 LSB of the static bench's sweep.

### The method

The transient part runs with the settle bench's method, gear at the default tolerance with
a step limit of 5 ns, which case DR12 asks to hold within 0.05 LSB of a tight reference on
the ramp's own figure. We ran the second deck once more with trapezoidal integration at
reltol 1e-5 and a step limit of 1 ns (ngspice on the deck and netlist of a local `signoff
sim` of the bench on the grid with 8 VSS straps, one core with other runs beside it). Its 33
windows of the block lay within 0.0029 LSB of the chosen method's, the largest at the first
step from codes 0 and 0 to 0 and 128, and the model's largest difference from the block was
0.0026 LSB against 0.0007. The reference took 3136 s and 8001 points, the chosen method 717
s and 1860 points.

## Netlist

The block's benches used to run on signoff's own extraction of the block with capacitance
only, where VSS and OUT are each one node. There the full-scale current at tt reads 10.745
mA against 10.721 mA with resistance on VSS, 0.57 LSB high (case DR14), so the ramp row
would have failed on the netlist alone. `make block` now extracts the block as the core is
extracted (larvix.layout.pex): Magic with resistance on VSS and OUT only. signoff's own
extraction names the schematic's nets, so the block's netlist takes its net names from it:
both list the same 3,626 devices in the same order, and larvix.layout.pex pairs the
terminals device by device and fails on another device count, another size or a net that
would take two names (tests/test_pex.py). The settle and image benches need those names
for their `.ic` lines. The netlist is the block's `extracted` netlist in
signoff/ampdac.toml, so the settle and image benches run on it too, at the same cost: the
settle deck at tt took 371 s on it and 369 s on the capacitance-only netlist.

The change moved the settle figures, and it showed the logic's ground bounce on the output
("ampdac: the amplitude DAC block", section The logic's ground).
