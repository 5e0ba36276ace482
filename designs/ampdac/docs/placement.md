# ampdac_array: the matrix map

The matrix `ampdac_array` holds 16x16 active unit cells in a ring of dummy cells, 18x18 in
all. larvix.placement decides which unit sits where, checks the map against its rules and
works out how a process gradient shows up in the INL. The matrix's layout and schematic
follow this map ("ampdac_array: the 16x16 matrix").

We number the rows r = 0..15 from the bottom and the columns c = 0..15 from the left, so
the dummies are the cells with r or c in {-1, 16}. A field over the matrix is written in
x = r - 7.5 and y = c - 7.5, with the origin at the centre.

![placement_map](placement_map.png)

The picture is drawn by `make place` (`python -m larvix.placement --png
designs/ampdac/docs/placement_map.png`). B0 to B3 are the binary bits, S the spare, D a
dummy, and the numbers 1 to 15 give each segment's place in the turn-on order.

## Cyclic diagonals

Cell (r, c) lies on the cyclic diagonal d = (c - r) mod 16. A cyclic diagonal holds every
row and every column exactly once, so its centroid is the centre of the matrix. Any field
of the form f(x) + g(y), such as a linear gradient or the radial bowl x^2 + y^2, therefore
sums to the same value on every diagonal. Of a quadratic gradient, a diagonal sees only
the cross term x y, and it sees it alike on d and 16 - d.

## Binary cells

The centre diagonal d = 0 holds the binary cells and the spare, in pairs (i, i) and
(15 - i, 15 - i) that are symmetric about the centre. B0 takes (7, 7) and the spare takes
(8, 8). The spare is a unit that is tied off and never turns on. B1, B2 and B3 take 1, 2
and 4 of the other 7 pairs. Of the 105 ways to split them, we keep the first with the
smallest INL under the radial bowl. The picture shows the result: B1 on (2, 2) and
(13, 13), B2 on the pairs through (1, 1) and (6, 6), and B3 on the other four.

## Segment order

The diagonals d = 1..15 hold the segments T1 to T15, and code turns T1 on first. Since
every diagonal sees a linear gradient and the bowl alike, only the cross term can favour
one order over another. We build the order greedily against the bowl (x + y)^2. At each
step we try every diagonal still free as the next segment, run through its 16 codes with
the binary bits at every value, and keep the diagonal whose worst |INL| against the
endpoint line is smallest. A tie goes to the side of the centre diagonal (d < 8 or d > 8)
that was not taken last, then to the smaller d. Nothing is random, so every run gives the
same map.

check_map refuses a map in which a cell has no owner or two, a dummy stands among the
active cells or a unit in the ring, a segment or bit owns the wrong number of cells, a
cell lies off its diagonal, a segment's centroid is not the centre, a bit's centroid is
more than half a cell from it, a bit (or B0 with the spare) is not symmetric about the
centre, or the segment order is not a permutation of 1..15.

## Gradient INL

`gradient_inl` gives the worst |endpoint INL| of one matrix over all 256 codes, in LSB and
to first order, when a gradient of 1 LSB (one unit current) peak to peak lies across the
16x16 cells. It tries the directions 0, 15, ..., 165 degrees and keeps the worst, and for
a quadratic gradient it also tries the radial bowl. The figure scales with the gradient,
so a gradient of 1 % peak to peak gives 0.01 times it.

`python -m larvix.placement` at commit d4d93a0 printed the segment order (d for T1 to
T15) 8 3 12 13 4 14 5 2 11 6 15 10 1 9 7 and these figures, beside those of the plain
order d = 1..15. They are first-order figures of the map alone, since no layout or
simulation of the matrix exists yet.

| gradient, 1 LSB peak to peak | chosen order | plain order |
|---|---|---|
| linear | 0.033 LSB | 0.033 LSB |
| quadratic | 3.381 LSB | 6.582 LSB |

The linear figure agrees with a hand calculation. Every segment and B1 to B3 cancel a
linear gradient, and only B0 at (7, 7), half a cell off the centre along each axis, is
left. Its error is at most 1/30 LSB, and the endpoint INL peaks at code 1 at
(1/30) x (1 - 1/255) = 0.0332 LSB. tests/test_placement.py holds `gradient_inl` to this
hand figure.
