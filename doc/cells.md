# Cell widths

Every ilex cell sits in the rows of sg13g2_stdcell, on the kit's 0.48 um by 3.78 um site. This page gives
you the width of each drawn cell against two things you could place instead: the kit cell of the same
class (about as many devices and fingers) and the composition of kit cells that gives the same function
at the same drive.

## Widths

The widths were made by `make layout` (the first line of each sticks report, build/sticks/CELL.txt) and
agree with the area that the LVS step of `signoff run signoff/ilex.toml` reports, both run on the commit
that added this page. Kit widths are the SIZE lines of the kit's sg13g2_stdcell LEF. The bound is the
[[goal]] of the locked limits, in whole sites.

| Cell | Transistors | Width (sites) | Bound (sites) | Kit cell of the same class (sites) | Kit composition it replaces (sites) |
|---|---|---|---|---|---|
| ilex_dfsei_1 | 46, 52 fingers | 61 | 40 | sg13g2_dfrbp_1, 34 transistors (29) | none, the kit has no upset-immune flip-flop |
| ilex_aoi22_2 | 8, two fingers each | 17 | 13 | sg13g2_nor4_2 (12) | sg13g2_a22oi_1 and sg13g2_buf_2 (6 + 5 = 11) |
| ilex_aoi22_4 | 8, four fingers each | 28 | 26 | twice sg13g2_nor4_2 (24) | sg13g2_a22oi_1 and sg13g2_buf_4 (6 + 8 = 14) |
| ilex_oai22_1 | 8 | 9 | 7 | sg13g2_a22oi_1 (6) | two sg13g2_nor2_1 and sg13g2_or2_1 (4 + 4 + 5 = 13) |
| ilex_oai22_2 | 8, two fingers each | 17 | 13 | sg13g2_nor4_2 (12) | two sg13g2_nor2_1 and sg13g2_or2_2 (4 + 4 + 6 = 14) |
| ilex_aoi222_1 | 12 | 11 | 10 | sg13g2_a221oi_1, 10 transistors (8) | sg13g2_a22oi_1, sg13g2_nand2_1 and sg13g2_and2_1 (6 + 4 + 5 = 15) |
| ilex_nor4_4 | 14, buffered form | 20 | 26 | twice sg13g2_nor4_2 (24) | sg13g2_nor4_1 and sg13g2_buf_4 (6 + 8 = 14) |

The flip-flop's width is from the commit that re-sized it for clock-to-Q. Only ilex_nor4_4 meets its
bound. The other cells are wider than their bounds because the layout step
still places every gate and every diffusion on lanes one Metal1 pitch apart (0.68 um from gate to gate)
and keeps the fingers of one device side by side, which costs the drive-2 and drive-4 cells three
diffusion gaps each. Each miss is a pending row of the sign-off (`ilex:goals:CELL.area_um2`) until the
layout step spaces gates by the kit's rules.

Note that the compositions are one to two stages slower than a single complex gate, so they are not
equal choices, and that ilex_aoi22_2, ilex_aoi22_4 and ilex_oai22_2 are wider than them today. The choice
of the buffered form for ilex_nor4_4 is described in "ilex_nor4_4 form".

## Checks on every cell

`signoff run signoff/ilex.toml` passes drc, lvs, pex, lef, original, abutment and logic on all seven cells.
The abutment check places every pair of these cells in every flip beside each other and beside
sg13g2_nand2_1, sg13g2_dfrbpq_1, sg13g2_fill_1, sg13g2_dfrbp_2 and sg13g2_mux4_1. The logic check
simulates the extracted netlists against the Verilog models at both corners. The switch-level equivalence
step (`make equivalence`) compares the CDL of each combinational cell with its declared function and its
Verilog model over every input vector.
