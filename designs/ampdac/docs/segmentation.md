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

We fixed this formula before the sweep was first run. For m thermometer bits:

| Term | Formula |
|---|---|
| control lines | N_L = 2^m - 1 + 8 - m |
| unit | current source W = 1.0 s, L = 0.6 s um, the smallest scale s >= 0.8 at which the DNL yield reaches 99.9 % |
| unit sigma | sigma_u = gm/ID x sqrt(A^2 / (W L) + (s_W / W)^2 + (s_L / L)^2), the fitted law and gm/ID of sizing.json |
| frames | A_F = 648 x (3.30 + L - 0.6) x (3.00 + W - 1.0) um2 |
| routing | A_R = 2 x N_L x 0.6 um x 18 x (f_x + f_y) |
| decoder | A_D = the cell area that Yosys reports for the m-bit thermometer decoder, 0 at m = 0 |
| registers | A_G = 2 x N_L x A_ff |
| total | A = A_F + A_R + A_D + A_G |

The unit keeps the drawn aspect ratio of 1.0/0.6, so its current, its gm/ID and its
headroom stay those of the drawn unit and only its area changes. Every term of the law
then falls as 1/s, so sigma_u is the drawn unit's sigma times 1.15 / s. Below s = 0.8, the
smallest size that the sizing characterised, the unit is held at 0.8. There the frame is
no longer set by the device, and the law's gm/ID would no longer hold at lengths near the
kit's minimum.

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

This part was written by `make segment` on 2026-12-21, from the tree at f73bca7, on 8
cores in 18 s for the Monte Carlo, the table and the picture. The Monte Carlo drew 200000
arrays of two matrices with seed 18. The decoders and ampdac_logic were synthesised by
Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0), and their reports are
kept in designs/ampdac/segmentation/reports.

The law gives the drawn unit (W 1.15 / L 0.69 um) sigma_u = 3.063 %. A register is 48.99
um2.

| m | units a segment | lines | unit W / L (um) | WL (um2) | sigma_u | yield, sized unit | yield, drawn unit | INL (LSB) | frames (um2) | routing (um2) | decoder (um2) | registers | registers (um2) | total (um2) | rank |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 256 | 8 | 2.612 / 1.567 | 4.093 | 1.35 % | 99.900 % | 81.500 % | 0.52 | 12752 | 1534 | 0.0 | 16 | 784 | 15070 | 5 |
| 1 | 128 | 8 | 2.612 / 1.567 | 4.093 | 1.35 % | 99.900 % | 81.500 % | 0.52 | 12752 | 1534 | 7.3 | 16 | 784 | 15077 | 6 |
| 2 | 64 | 9 | 2.006 / 1.203 | 2.413 | 1.76 % | 99.900 % | 89.374 % | 0.58 | 10131 | 1537 | 25.4 | 18 | 882 | 12576 | 3 |
| 3 | 32 | 12 | 1.514 / 0.908 | 1.375 | 2.33 % | 99.900 % | 97.814 % | 0.68 | 8216 | 1846 | 70.8 | 24 | 1176 | 11308 | 1 |
| 4 | 16 | 19 | 1.107 / 0.664 | 0.735 | 3.18 % | 99.900 % | 99.942 % | 0.83 | 6773 | 2656 | 221.4 | 38 | 1862 | 11511 | 2 |
| 5 | 8 | 34 | 0.802 / 0.481 | 0.386 | 4.39 % | 99.900 % | 100.000 % | 1.03 | 5777 | 4394 | 399.2 | 68 | 3331 | 13902 | 4 |
| 6 | 4 | 65 | 0.800 / 0.480 | 0.384 | 4.40 % | 100.000 % | 100.000 % | 1.03 | 5770 | 8396 | 972.5 | 130 | 6369 | 21507 | 7 |
| 7 | 2 | 128 | 0.800 / 0.480 | 0.384 | 4.40 % | 100.000 % | 100.000 % | 1.03 | 5770 | 16534 | 2355.0 | 256 | 12541 | 37199 | 8 |
| 8 | 1 | 255 | 0.800 / 0.480 | 0.384 | 4.40 % | 100.000 % | 100.000 % | 1.03 | 5770 | 32938 | 6507.6 | 510 | 24984 | 70200 | 9 |

The INL column is the sizing's figure at 3 sigma, 3 x 5.65 x sigma_u for the mismatch and
0.287 LSB for the VSS drop at ff, against the row's 1 LSB. The unit of m = 5, 6, 7, 8
misses it. Such a split needs a larger unit than its DNL yield asks for, which only raises
its total.

The 4+4 split ranks 2 of 9, at 1.018 times the best total (m = 3), within 10 %. Against m
= 3, the 4+4 split saves 1443 um2 of frames and spends 1646 um2 more on routing, decoder
and registers.

Closed form against the Monte Carlo: at sigma_u = 3.063 % the spread at the 15 carries of
the 4+4 split is 1.0022 times sigma_u x sqrt(31/2) at the worst carry, within the 1 %
tolerance.

The yield itself is checked on the fully thermometric split, whose steps are independent:
at sigma_u = 17.20 % the closed form loses 1 % of the arrays and the Monte Carlo 0.974 %,
0.974 times as many, within the 10 % tolerance.

![DNL loss against area](segmentation.png)
