# Cell widths

Every ilex cell sits in the rows of sg13g2_stdcell, on the kit's 0.48 um by 3.78 um site. This page gives
you the width of each drawn cell against two things you could place instead: the kit cell of the same
class (about as many devices and fingers) and the composition of kit cells that gives the same function at
the same drive.

## Widths

The widths come from build/sticks/report.txt (which `make sticks-report` writes) in `bash .ci/run` on a
clean clone of commit c3a1bd6, and agree with the area that the goals check of `signoff run
signoff/ilex.toml` reported in the same run. The cells first came to these widths on commit 0429dd6. Kit
widths are the SIZE lines of the kit's sg13g2_stdcell LEF. The bound is the [[goal]] of the locked limits,
in whole sites. The lower bound is the width that the cell's fingers and fewest diffusion breaks allow
with every shared diffusion left uncontacted, so no layout of that netlist can be narrower.

| Cell | Transistors | Width (sites) | Before the rework (sites) | Lower bound (sites) | Bound (sites) | Kit cell of the same class (sites) | Kit composition it replaces (sites) |
|---|---|---|---|---|---|---|---|
| ilex_dfsei_1 | 46, 52 fingers | 53 | 61 | 28 | 40 | sg13g2_dfrbp_1, 34 transistors (29) | none, the kit has no upset-immune flip-flop |
| ilex_aoi22_2 | 8, two fingers each | 11 | 17 | 7 | 13 | sg13g2_nor4_2 (12) | sg13g2_a22oi_1 and sg13g2_buf_2 (6 + 5 = 11) |
| ilex_aoi22_4 | 8, four fingers each | 20 | 28 | 12 | 26 | twice sg13g2_nor4_2 (24) | sg13g2_a22oi_1 and sg13g2_buf_4 (6 + 8 = 14) |
| ilex_oai22_1 | 8 | 7 | 9 | 5 | 7 | sg13g2_a22oi_1 (6) | two sg13g2_nor2_1 and sg13g2_or2_1 (4 + 4 + 5 = 13) |
| ilex_oai22_2 | 8, two fingers each | 13 | 17 | 7 | 13 | sg13g2_nor4_2 (12) | two sg13g2_nor2_1 and sg13g2_or2_2 (4 + 4 + 6 = 14) |
| ilex_aoi222_1 | 12 | 9 | 11 | 6 | 10 | sg13g2_a221oi_1, 10 transistors (8) | sg13g2_a22oi_1, sg13g2_nand2_1 and sg13g2_and2_1 (6 + 4 + 5 = 15) |
| ilex_nor4_4 | 14, buffered form | 18 | 20 | 10 | 26 | twice sg13g2_nor4_2 (24) | sg13g2_nor4_1 and sg13g2_buf_4 (6 + 8 = 14) |

Every combinational cell meets its bound. ilex_dfsei_1 does not, and its miss is the pending row
`ilex:goals:ilex_dfsei_1.area_um2`. Its order crosses 7 nets at one column boundary, more than the 6
Metal1 tracks that the layout step leaves for crossing nets. The layout step therefore opens every column
to one Metal1 pitch from its contacts, so that Metal1 can run on every gate lane, and widens where the
router still clashes or where a net cannot reach its terminals. Its clock complements and hold nodes are
routed first, which keeps clock-to-Q at 1.3754 times that of sg13g2_dfrbp_1 at the typical corner (the
speed bench in the same CI run). The cell also keeps its Metal2 straps, as its description in
cells/ilex_dfsei_1.py says. On GatPoly and Metal1 alone, the router of commit 0429dd6 still clashed after
20 widenings (189 lanes) in a trial, and the sticks step that widens for unreachable nets still clashed
after its 12 widenings (141 lanes) in a trial on this netlist. Every pin keeps a free Metal2 landing above
its pad. The 52 fingers that the clock-to-Q row needs would come to about 45 sites even at the kit's
density.

Note that the compositions are one to two stages slower than a single complex gate, so they are not equal
choices. The choice of the buffered form for ilex_nor4_4 is described in "ilex_nor4_4 form".

## How the layout step spaces gates

Lane positions come from the kit's rule values, on the 5 nm grid:

| Centre to centre of | Least distance | Value |
|---|---|---|
| two gates on an uncontacted diffusion | Gat_a + Gat_b | 0.31 um |
| two gates on a contacted diffusion | Gat_a + 2 Cnt_f + Cnt_a | 0.51 um |
| a gate and a contact whose activ leaves a narrow finger | Gat_a / 2 + Gat_d + Cnt_a / 2 + Cnt_c | 0.285 um |
| the contacts of the two diffusions of a break | Cnt_a + 2 Cnt_c + Act_b | 0.51 um |
| an open gate lane and the contacts beside it | M1_a + M1_b, one Metal1 pitch | 0.34 um |

The values are for gates of 0.13 um. A longer gate adds half its extra length on each side.

A diffusion is contacted when a route reaches it or when it ends a row. A device's fingers are placed one
by one, so they stand apart where that saves a break. Only fingers with one gate share a column, except
transmission gates and left-over pairs that share a signal net, which form split columns. A split column
is always open, because its two gate contacts cannot both sit in the channel at the least spacing. Gate
contacts may sit centred on the gate, moved up or down, or moved sideways until the pad is flush with the
gate's edge, and GatPoly may run across the channel between gates.

## Checks on every cell

In the CI run of c3a1bd6, `signoff run signoff/ilex.toml` passed drc, lvs, pex, lef, original, abutment
and logic on all seven cells. The drc check runs the kit's rules without the antenna and density rules,
and the extraction has no wire resistance (see the README for the reasons). The abutment check places
every pair of these cells in every flip beside each other and beside sg13g2_nand2_1, sg13g2_dfrbpq_1,
sg13g2_fill_1, sg13g2_dfrbp_2 and sg13g2_mux4_1. The logic check simulates the extracted netlists against
the Verilog models at both corners. The switch-level equivalence step (`make equivalence`) compares the
CDL of each combinational cell with its declared function and its Verilog model over every input vector.
