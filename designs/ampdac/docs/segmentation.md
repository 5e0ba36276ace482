# The segmentation study: how many thermometer bits

The DAC splits its 8 bits into 4 thermometer bits, which switch 15 segments of 16 units,
and 4 binary bits. This study asks whether that split is the right one for our unit and
our matrix. For m thermometer bits, from m = 0 (fully binary) to m = 8 (fully
thermometric), we size the unit for the same DNL yield, add up what the split costs in
area, and rank the splits by that total.

A split with few thermometer bits has few control lines and registers, but its worst
code step switches many units on against many units off. At the carry from code
S - 1 to S, with S = 2^(8 - m) units in a segment, a segment of S units turns on and the
S - 1 units of the binary bits turn off. In the core, where both matrices take the same
code and one LSB is two units, the step's spread is

    sigma(DNL at the carry) = sigma_u x sqrt((2 S - 1) / 2)

which is sigma_u x sqrt(31/2) for the 4+4 split and sigma_u x sqrt(511/2) when fully
binary. The unit must then be larger. A split with many thermometer bits has small steps
and can use a small unit, but it needs 2^m - 1 lines and as many registers in each bank.

## Cost of a split

We fixed this formula before the sweep was first run, and changed one term after it, as
the next paragraphs tell. For m thermometer bits:

| Term | Formula |
|---|---|
| control lines | N_L = 2^m - 1 + 8 - m |
| unit | the shortest current source L >= 0.48 um at which the DNL yield reaches 99.9 %, with the W that holds the drawn unit's current at that L |
| unit sigma | sigma_u = gm/ID x sqrt(A^2 / (W L) + (s_W / W)^2 + (s_L / L)^2), the law fitted in sizing.json and the unit's own gm/ID at that W and L |
| frames | A_F = 648 x (3.30 + L - 0.6) x (3.00 + W - 1.0) um2 |
| routing | A_R = 2 x N_L x 0.6 um x 18 x (f_x + f_y) |
| decoder | A_D = the cell area that Yosys reports for the m-bit thermometer decoder, 0 at m = 0 |
| registers | A_G = 2 x N_L x A_ff |
| total | A = A_F + A_R + A_D + A_G |

A split must not change the DAC's full scale, so every unit carries the drawn unit's
current, 20.4 uA at tt and 1.08 V with RF at its 0.55 V bias. For each L on a grid from
0.48 to 3.6 um in steps of 0.03 um, `make segment` finds the W that holds that current
within 0.5 %, by nominal operating points of the unit in ngspice (the switch as wide as
the source, as drawn), and keeps W, gm/ID and the current of each L in
designs/ampdac/segmentation/operating_points.json. Between grid points the study
interpolates. Below L = 0.48 um, the length of the smallest size that the sizing
characterised (0.8/0.48 um), the unit is held there. There the frame is no longer set by
the device.

The first sweep, at commit b40ea4c, kept the drawn aspect ratio of 1.0/0.6 and the drawn
unit's gm/ID for every size, on the assumption that at one aspect ratio the current and
gm/ID stay put. They do not. The prediction test's large array (2.65/1.59 um) has a gm/ID
of 6.13 /V against the drawn unit's 6.81 /V (the CI run of commit b164d1d), and operating
points of the unit at that aspect from 0.8/0.48 to 6.0/3.6 um, run once while we changed
the study and not kept, gave currents from 16.5 to 35.4 uA and gm/ID from 7.26 to 5.62 /V.
That sweep ranked 4+4 second, at 1.018 times the best total (m = 3). The ranking held
when we changed the unit term to the one above.

The frames are the unit frames of both matrices with their dummy rings, 2 x 18 x 18 cells,
in the frame formula of the sizing (f_x = 3.30 + L - 0.6 and f_y = 3.00 + W - 1.0 um). The
drawn frame of the 1.15/0.69 um unit is 3.40 x 3.20 um against 3.39 x 3.15 um by the
formula.

The routing term gives every line one channel track at the channels' 0.6 um pitch, along
the ring's width and height, in each matrix. That is how the drawn map routes its 19
lines: a line climbs its own diagonals cell by cell and leaves through the bottom or the
left channel, so inside the matrix each cell carries only its own line, and the frame
already holds it. Two kinds of extra routing are not counted. A line of a fully
thermometric split reaches a single cell and must pass over other cells to get there,
and a binary bit of a low split spans several diagonals that must be joined. Both make
the splits far from 4+4 dearer than the formula says.

The decoder's area comes from the synthesis step of OpenROAD-flow-scripts, the same
script and settings as ampdac_logic's (ABC at the 25 ns clock), on
designs/ampdac/segmentation/thermometer_decoder.v with BITS = m. Its lines are high while
the code is at least their index, as in ampdac_logic. A_ff is the area of the register
that ampdac_logic's own synthesis maps its banks to, its sequential area over its
register count. The input register (8 registers) and the bank clock cells are the same
for every split and are left out, and so are the straps and pins of the core. The
layout of the logic adds clock and repair buffers and fill to the synthesised cells
(ampdac_logic has 74 cells after synthesis and 188 placed, as its page gives), and the
study does not model that either.

## DNL yield

The yield is the share of arrays whose |DNL| is at most 0.5 LSB at every one of the 255
code steps, in endpoint LSB as the static bench measures it. We target 99.9 %, which is
what the sizing's rule of the worst step at 4 sigma gives for the 4+4 split: its 15
carries lose 2 x Q(4) = 6.3e-5 each, about 0.1 % in all.

The Monte Carlo in larvix.segmentation draws every active cell of both matrices from a
standard normal with a fixed seed. Unit k of the fully thermometric order (k = 1..255)
sits where the matrix map puts it: units 1 to 15 on the binary cells of the centre
diagonal (bit j of the 4+4 split holds units 2^j to 2^(j+1) - 1) and units 16 t to
16 t + 15 on the diagonals of segment T_t. In split m, bit j holds units 2^j to
2^(j+1) - 1 and segment t holds units S t to S t + S - 1, so the 4+4 split is exactly the
drawn map. The draws are independent, so the yield does not depend on where a unit sits,
but every split is judged on the same arrays.

A unit's current is 1 + sigma_u z. For each array we find the largest sigma_u at which it
still passes: every step's DNL is sigma_u (a_k - b) / (1 + sigma_u b), with a_k the sum of
z over the step and b the sum over all units over 255, and the array passes exactly while
sigma_u (max |a_k - b| - b / 2) <= 1/2. The yield at any sigma_u is then a count, and the
unit for 99.9 % is read off these figures without a search.

The closed form of the worst carry checks the Monte Carlo at one split: at the drawn
unit's sigma_u, the spread of the DNL over the arrays at each of the 15 carries of the
4+4 split must be within 1 % of sigma_u x sqrt(31/2). A second closed form checks the
yield itself on the fully thermometric split, whose 255 steps are independent of each
other: its loss is 1 - (1 - p)^255, with p the chance that one step, of spread
sigma_u / sqrt(2), passes 0.5 LSB. Where that loss is 1 %, the Monte Carlo's must be
within 10 % of it.

<!-- the part below is written by make segment -->

## Results

This part was written by `make segment` on 2026-12-21, from the tree at d573218, on 8
cores in 23 s for the Monte Carlo, the table and the picture. The Monte Carlo drew 200000
arrays of two matrices with seed 18. The decoders and ampdac_logic were synthesised by
Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0), and their reports are
kept in designs/ampdac/segmentation/reports.

The law gives the drawn unit (W 1.15 / L 0.69 um, gm/ID 6.810 /V) sigma_u = 3.063 %. From
L 0.48 to 3.6 um, with W from 0.98 to 3.675 um to hold its current within 0.5 % (20.39 to
20.49 uA), the unit's gm/ID runs from 7.25 to 5.75 /V. A register is 48.99 um2.

| m | units a segment | lines | unit W / L (um) | WL (um2) | gm/ID (1/V) | unit current (uA) | sigma_u | yield, sized unit | yield, drawn unit | INL (LSB) | frames (um2) | routing (um2) | decoder (um2) | registers | registers (um2) | total (um2) | rank |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 256 | 8 | 2.037 / 1.657 | 3.375 | 6.16 | 20.43 | 1.35 % | 99.900 % | 81.500 % | 0.515 | 11397 | 1450 | 0.0 | 16 | 784 | 13632 | 4 |
| 1 | 128 | 8 | 2.037 / 1.657 | 3.375 | 6.16 | 20.43 | 1.35 % | 99.900 % | 81.500 % | 0.515 | 11397 | 1450 | 7.3 | 16 | 784 | 13639 | 5 |
| 2 | 64 | 9 | 1.670 / 1.255 | 2.097 | 6.33 | 20.43 | 1.76 % | 99.900 % | 89.374 % | 0.584 | 9407 | 1482 | 25.4 | 18 | 882 | 11797 | 3 |
| 3 | 32 | 12 | 1.370 / 0.930 | 1.274 | 6.54 | 20.45 | 2.33 % | 99.900 % | 97.814 % | 0.681 | 7926 | 1814 | 70.8 | 24 | 1176 | 10987 | 1 |
| 4 | 16 | 19 | 1.126 / 0.661 | 0.744 | 6.85 | 20.46 | 3.18 % | 99.900 % | 99.942 % | 0.826 | 6808 | 2662 | 221.4 | 38 | 1862 | 11553 | 2 |
| 5 | 8 | 34 | 0.980 / 0.480 | 0.470 | 7.25 | 20.46 | 4.23 % | 99.948 % | 100.000 % | 1.003 | 6141 | 4524 | 399.2 | 68 | 3331 | 14395 | 6 |
| 6 | 4 | 65 | 0.980 / 0.480 | 0.470 | 7.25 | 20.46 | 4.23 % | 100.000 % | 100.000 % | 1.003 | 6141 | 8649 | 972.5 | 130 | 6369 | 22130 | 7 |
| 7 | 2 | 128 | 0.980 / 0.480 | 0.470 | 7.25 | 20.46 | 4.23 % | 100.000 % | 100.000 % | 1.003 | 6141 | 17031 | 2355.0 | 256 | 12541 | 38068 | 8 |
| 8 | 1 | 255 | 0.980 / 0.480 | 0.470 | 7.25 | 20.46 | 4.23 % | 100.000 % | 100.000 % | 1.003 | 6141 | 33929 | 6507.6 | 510 | 24984 | 71562 | 9 |

The INL column is the sizing's figure at 3 sigma, 3 x 5.65 x sigma_u for the mismatch and
0.287 LSB for the VSS drop at ff, against the row's 1 LSB. The unit of m = 5, 6, 7, 8
misses it. Such a split needs a larger unit than its DNL yield asks for, which only raises
its total.

The 4+4 split ranks 2 of 9, at 1.052 times the best total (m = 3), within 10 %. Against m
= 3, the 4+4 split saves 1118 um2 of frames and spends 1684 um2 more on routing, decoder
and registers.

Closed form against the Monte Carlo: at sigma_u = 3.063 % the spread at the 15 carries of
the 4+4 split is 1.0022 times sigma_u x sqrt(31/2) at the worst carry, within the 1 %
tolerance.

The yield itself is checked on the fully thermometric split, whose steps are independent:
at sigma_u = 17.20 % the closed form loses 1 % of the arrays and the Monte Carlo 0.974 %,
0.974 times as many, within the 10 % tolerance.

![DNL loss against area](segmentation.png)
