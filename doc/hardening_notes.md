# Hardening notes for ilex_dfsei_1

These notes record the schematic runs that shaped the transfer stage of ilex_dfsei_1. Every run uses the
kit's device models at the two corners of the locked limits, one ngspice thread per run, and the netlists
named below. Since the benches moved onto ilex/spice.py, each deck loads the same model lines as the decks
of `signoff run` (cornerMOSlv and the other corner libraries of the kit), and the figures of the write
bench and the strike bench did not change. The strike study on the extracted layout is not built yet
(pending rows `roadmap:study:seu_single` and `roadmap:study:seu_2mA`).

## Design

The hold stage follows section 3 of "Design of a Low-Power, High-Performance, and Soft-Error Immune
Flip-flop for Nanometer Technologies" (R. Rajaei). Four C-elements hold the data, hb and hbr are C(h, hr),
and h and hr are C(hb, hbr). While CLK is low, T0 and T1 pass D to x and xr. While CLK is high, T2 and T3
pass x and xr to h and hr, and the output inverter drives Q from hb.

Each branch has a master latch, because the paper's transfer stage leaves x and xr floating while CLK is
high and then never writes a 1 (see the write bench below). The master inverter drives xb from x (xbr from
xr). While CLK is high, x and xr are each driven by a clocked C-element of xb and xbr, so a strike that
moves only x or only xb leaves both drivers floating instead of latching the wrong value.

| Netlist | Transfer stage | Transistors |
|---|---|---|
| cells/ilex_dfsei_1.py | master latch with clocked C-elements of xb and xbr | 46 |
| benches/tristate_master_reference.cdl | master latch with a clocked inverter from xb (first cut, rejected) | 42 |
| benches/paper_transfer_reference.cdl | the paper's transfer stage as drawn, no master latch | 30 |

All three share the clock inverters (clkb_a for T0 and T2, clkb_b for T1 and T3), the hold stage and the
output inverter. The two reference netlists keep the first sizes below, with L = 0.13 um everywhere. The
cell has since been re-sized for clock-to-Q (see "Sizing for clock-to-Q").

| Devices | First sizes, NMOS/PMOS (um) | ilex_dfsei_1 now, NMOS/PMOS (um) |
|---|---|---|
| clock inverters | 0.74/1.12 | 0.74/0.80 |
| T0 and T1 | 0.74/1.12 | 0.84/1.20 |
| master inverters (xb, xbr) | 0.42/0.64 | 0.84/1.20 |
| clocked C-elements driving x, xr (three in series) | 0.52/1.12 | 0.84/2 x 1.20 (two fingers) |
| T2 and T3 | 0.74/1.12 | 0.84/1.20 |
| hb C-element | 0.30/0.30 | 0.84/0.84 |
| hbr C-element | 0.30/0.30 | 0.42/0.42 |
| h and hr C-elements | 0.15/0.15 | 0.15/0.15, L = 0.26 um |
| output inverter | 0.74/1.12 | 0.84/1.20 |

## Write bench

The write bench starts from a stored 0, writes 1 at the first rising edge and 0 at the second. D changes
in the middle of each high phase, so each falling edge sees a new D and must capture nothing. D is driven
by the kit's sg13g2_inv_1 and Q carries 5 fF. A level counts when it is above 0.9 VDD or below 0.1 VDD,
and Q, h, hr, hb and hbr must all be correct just before D moves and again at the end of the next low
phase. You run it with:

```
make netlist writebench
```

which calls `python -m ilex.writebench build/cdl/ilex_dfsei_1.cdl --out build/bench/write/ilex_dfsei_1.txt`.
Clock-to-Q delays are taken from CLK at VDD/2 to Q at VDD/2.

| Netlist | Corner | Clock slew | Write 1 delay (ps) | Write 0 delay (ps) | Result |
|---|---|---|---|---|---|
| ilex_dfsei_1 | typ_1p20V_25C | 18.6 ps | 236 | 205 | pass |
| ilex_dfsei_1 | typ_1p20V_25C | 2.5074 ns | 543 | 597 | pass |
| ilex_dfsei_1 | slow_1p08V_125C | 18.6 ps | 359 | 325 | pass |
| ilex_dfsei_1 | slow_1p08V_125C | 2.5074 ns | 799 | 892 | pass |
| ilex_dfsei_1, first sizes | typ_1p20V_25C | 18.6 ps | 560 | 309 | pass |
| ilex_dfsei_1, first sizes | typ_1p20V_25C | 2.5074 ns | 904 | 1447 | pass |
| ilex_dfsei_1, first sizes | slow_1p08V_125C | 18.6 ps | 842 | 499 | pass |
| ilex_dfsei_1, first sizes | slow_1p08V_125C | 2.5074 ns | 1296 | 1695 | pass |
| tristate master | typ_1p20V_25C | 18.6 ps | 463 | 278 | pass |
| tristate master | typ_1p20V_25C | 2.5074 ns | 799 | 1256 | pass |
| tristate master | slow_1p08V_125C | 18.6 ps | 713 | 443 | pass |
| tristate master | slow_1p08V_125C | 2.5074 ns | 1162 | 1513 | pass |

The paper's transfer stage runs in the same bench as a reference that does not gate. It never wrote a 1
at either corner or slew. After T0 closes, h rose only to the peaks below and the h C-element pulled it
back to 0.

| Corner | Clock slew | Peak of h after the first rising edge (V) |
|---|---|---|
| typ_1p20V_25C | 18.6 ps | 0.323 |
| typ_1p20V_25C | 2.5074 ns | 0.067 |
| slow_1p08V_125C | 18.6 ps | 0.295 |
| slow_1p08V_125C | 2.5074 ns | 0.062 |

The ilex_dfsei_1 rows come from `make writebench` in `bash .ci/run` on a clean clone of commit c3a1bd6.
The netlist has not changed since commit 84bc822, which re-sized the cell. The first-size rows come from
the same command on commit d320355, before the re-sizing. The tristate-master rows come from
`python -m ilex.writebench benches/tristate_master_reference.cdl --out build/bench/write_tristate/tristate_master_reference.txt --reference none`.

With the first sizes, writing a 1 is the slow direction. When T2 opens, x shares its charge with h, and
the driver of x then fights the h C-element through T2 until hb and hbr flip. The three series PMOS
devices of the clocked C-element make this fight 100 ps to 130 ps longer than with the clocked inverter
at the fast slew. At the slow clock slew the write of a 0 is the slower one, in both sizings.

## Strike on h while CLK is high

This case comes from a second review of the transfer stage. With Q = 1 and CLK high, T2 joins x to h. A
strike that pulls h toward VSS also pulls x down, and a master latch with an ordinary feedback inverter can
then latch 0. The latch holds h at 0 through T2 while hr stays 1, so hb and hbr float until CLK falls.

The deck benches/strike_h_clk_high.sp writes 1 at 3 ns, keeps CLK high for 20 ns, and lowers D 1 ns after
the edge, so the master sees the complement once CLK falls. The strike lands on h at 8 ns with
I(t) = I0 (exp(-t/200 ps) - exp(-t/50 ps)) and I0 = 2 mA (300 fC). You run it for a netlist with:

```
PYTHONPATH=. .venv/bin/python -m ilex.writebench build/cdl/ilex_dfsei_1.cdl --deck benches/strike_h_clk_high.sp --out build/bench/strike/ilex_dfsei_1.txt
PYTHONPATH=. .venv/bin/python -m ilex.writebench benches/tristate_master_reference.cdl --deck benches/strike_h_clk_high.sp --out build/bench/strike/tristate_master_reference.txt
```

Each run also writes a plot of CLK, h, x, hr, hb, hbr and Q to build/bench/strike/NAME_CORNER/strike.svg,
which is not committed.

| Netlist | Corner | Least h (V) | h back above VDD/2 (ns) | h, x at 13 ns (V) | hb, hbr at 13 ns (V) | Q at 29.9 ns (V) |
|---|---|---|---|---|---|---|
| tristate master | typ_1p20V_25C | -0.95 | 23.1 | 0.091, 0.067 | -0.045, 0.052 (floating) | 1.20 |
| tristate master | slow_1p08V_125C | -0.82 | 23.2 | 0.071, 0.052 | -0.044, 0.024 (floating) | 1.08 |
| ilex_dfsei_1, first sizes | typ_1p20V_25C | -0.96 | 9.58 | 1.20, 1.20 | 0.000, 0.000 | 1.20 |
| ilex_dfsei_1, first sizes | slow_1p08V_125C | -0.82 | 10.15 | 1.08, 1.08 | 0.000, 0.000 | 1.08 |
| ilex_dfsei_1 | typ_1p20V_25C | -0.95 | 11.0 | 1.20, 1.20 | 0.000, 0.000 | 1.20 |
| ilex_dfsei_1 | slow_1p08V_125C | -0.82 | 12.4 | 0.63, 0.57 | 0.000, 0.001 | 1.08 |

With the clocked inverter, x latched 0 and h stayed between 0.07 and 0.09 V for the rest of the high phase. h came
back only after CLK fell at 23 ns, and Q kept 1 because hb and hbr held their charge for the 15 ns they
floated. A longer high phase, leakage at 125 C or a second strike on hb or hbr in that time is not
covered by this run. With the clocked C-elements, x floated as soon as xb rose, and the h C-element
restored h and x through T2 within 1.6 ns (typical) and 2.2 ns (slow) of the strike. The clocked
C-elements were therefore adopted, at a cost of four transistors over the first cut.

The re-sized cell restores h more slowly, 3.0 ns after the strike at the typical corner and 4.4 ns at the
slow corner, and at 13 ns the slow corner still has h and x on their way back (0.63 V and 0.57 V). The
h and hr keepers now have L = 0.26 um, and the wider T2 and master devices add charge that they must
return through T2. Q and both hb nodes held throughout. The ilex_dfsei_1 rows come from the first command
above, run on commit c3a1bd6.

## Sizing for clock-to-Q

With the first sizes the cell was too slow to place. The locked row clock_to_q_vs_dfrbp allows at most
1.6 times the clock-to-Q of the kit's sg13g2_dfrbp_1, taken as the larger of the rise and fall ratios,
with both cells extracted and simulated in one run.

### Speed bench

The [[bench]] named speed (benches/speed.sp) clocks ilex_dfsei_1 and sg13g2_dfrbp_1 (RESET_B high) from
one source with an 18.6 ps slew, which is a straight 31 ps ramp, and loads each Q with 20 fF. Each D
comes from its own sg13g2_inv_1. The first rising edge stores 0, the second writes 1 and the third
writes 0, with every edge 3 ns after D moved. Delays run from CLK at VDD/2 to Q at VDD/2. The deck also
prints the master settling time, from D of ilex_dfsei_1 at VDD/2 to xb at VDD/2, for both edges of D.
A post script (benches/speed_ratio.py) reads the four delays and prints rise_ratio, fall_ratio and
clock_to_q_ratio, the larger of the two. It stops the bench when a delay is missing, printed twice,
not a number or not positive (a failed measure). You run it outside the sign-off with:

```
signoff sim signoff/ilex.toml speed
```

As a check on the bench, the sg13g2_dfrbp_1 delays at the typical corner (216.0 ps rise, 205.8 ps
fall) lie within 10 % of the kit's typical Liberty at the same slew and load (239.7 ps and 215.9 ps,
linear between the 1 fF and 23.4 fF points), and rise is the slower edge in both. The extracted kit
cell is faster than its own Liberty, and its schematic in the same bench gives 237.4 ps and 207.6 ps.
tests/test_speed.py makes this comparison.

### Candidates

The search ran in two steps. scripts/dfsei_sizing first runs the speed deck on schematic candidates
with the wiring capacitors of the first layout's extraction added, scaled by 0.6. With that factor the
model of the first sizes gives 760 ps and 449 ps at the typical corner, against 755 ps and 435 ps
extracted (0.5 gave 730 ps and 434 ps, 0.7 gave 790 ps and 463 ps). The candidates that the model put near the bound were then
drawn, extracted by `signoff extract` and run with `signoff sim signoff/ilex.toml speed`, each from a
copy of the project with the candidate's SIZES table (`scripts/dfsei_sizing --show NAME` prints it).

Every device is one finger unless the table says otherwise. A single finger is at most 0.84 um (NMOS)
or 1.20 um (PMOS), because a wider finger leaves no Metal1 track between the rows for a gate contact in
the layout step of that commit. The keepers of h and hr have L = 0.26 um in every candidate except the first
sizes, because a shorter keeper fights the write of a 1 longer. The estimated width at the kit's
density is the finger count times 29/34 sites, the ratio of sg13g2_dfrbp_1 (29 sites for 34
transistors), rounded up.

| Candidate | Change against one_finger | Fingers | Width drawn (sites) | Estimated width at kit density (sites) | Ratio tt/ss, extracted | Clock-to-Q rise/fall tt (ps) |
|---|---|---|---|---|---|---|
| first sizes | see "Design" | 46 | 60 | 40 | 3.495/3.518 | 755/435 |
| one_finger | none | 46 | 51 | 40 | 2.074/2.033 | 448/345 |
| c_master_pmos_two (chosen) | master PMOS two fingers, hb 0.84/0.84, hbr 0.42/0.42 | 52 | 61 | 45 | 1.468/1.458 | 317/283 |
| c_hb_nmos_two | as chosen, hb NMOS two fingers | 54 | 71 | 47 | 1.647/1.653 | 309/339 |
| b_hb_two_hbr_small | master two fingers each side, hb 0.84/0.72 with NMOS two fingers, hbr 0.42/0.42 | 60 | 71 | 52 | 1.469/1.456 | 304/302 |

The first-sizes row is `signoff sim signoff/ilex.toml speed` with the speed bench on the first layout. The
chosen row is the speed bench of `signoff run` on commit 84bc822, which re-sized the cell, and the other
rows come from the copies described above. Drawn widths are the SIZE of each candidate's LEF. Against the
drawn ratios, the model was 3 % high for the chosen sizing, 4 % and 4 % low for one_finger and
b_hb_two_hbr_small, and 11 % low for c_hb_nmos_two.

c_master_pmos_two is the chosen sizing. It is the fewest fingers that met the row once drawn, and it
holds at both corners with about 8 % to spare. The model runs below show why fewer fingers do not
reach. With every device at one finger, the write of a 1 waits for the master's three series PMOS
devices to pull x and h up through T2 against the h keeper, and the ratio stays near 2. A second
finger on those PMOS devices is the cheapest help (six fingers in all). The hb C-element drives Q, so it
is wider than hbr, which only drives the keeper gates of h and hr and is kept small to load h less.
Wider hb PMOS devices slow the write of a 1 for the same reason. c_hb_nmos_two was drawn 99 lanes long
(the chosen sizing 85), and its write of a 0 came out 11 % slower than the model said.

The master settling time (D to xb) grew from 151 ps to 159 ps at the typical corner and from 253 ps to
263 ps at the slow corner for a rising D, so setup will grow by about that much.

The area bound is 40 sites. At the kit's density only the 46-finger sizings fit it, and they miss the
speed row by a wide margin. The chosen 52 fingers come to about 45 sites at that density. Once gates were
spaced by the kit's rules the cell came to 53 sites (from 61) on commit 0429dd6. In `bash .ci/run` on a
clean clone of c3a1bd6 its clock-to-Q is 1.3754 and 1.3601 times that of sg13g2_dfrbp_1 at the typical and
slow corners (297.0/278.9 ps rise/fall at the typical corner, the speed bench of `signoff run`), so
ilex:goals:ilex_dfsei_1.area_um2 stays open. A faster, larger flip-flop would be a cell of its own.

The layout step routes clkb_a, clkb_b, hb, h, hr and hbr before the other nets (route_first in the cell
file), because nets routed first take the shortest paths. Two trial layouts during this change, made by
the same router before it kept Cnt_b between contacts, show the effect: with every net in the usual order
the cell came to 59 sites and a ratio of 1.597 at the slow corner, just inside the row's 1.6, and with
these nets first to 60 sites and 1.435. Note that the width and the ratio depend strongly on where the
router widens the cell. Trial settings of the widening (three to eight places a round) gave 53 to 63 sites
for the same netlist.

With the master C-element PMOS devices at one finger and every other size as chosen, the sticks step
used to stop at once because net xb could not reach its terminals. It now widens there as it does for a
clash, and the net is reached, but the cell still clashes after the 12 widenings of the step (61 to 99
lanes). tests/test_sticks.py keeps this case as a listed miss
(`test_miss_flipflop_with_one_finger_master_pmos`), so you can see when a later router draws it.

### Model runs

The table below is the output of

```
scripts/dfsei_sizing --wiring FIRST/build/extracted/ilex_dfsei_1.spice --scale 0.6 --jobs 7
```

where FIRST is a copy of the project at the commit before the re-sizing, after `make layout` and
`signoff extract signoff/ilex.toml ilex_dfsei_1` there. Ratios are the larger of rise and fall.

| Candidate | Change | Fingers | Total W (um) | Ratio tt | Ratio ss | Rise/fall tt (ps) |
|---|---|---|---|---|---|---|
| as_built | first sizes | 46 | 28.6 | 3.520 | 3.434 | 760/449 |
| one_finger | every device one finger, hb and hbr 0.84/0.52, clock inverter PMOS 0.80, keepers L = 0.26 um | 46 | 36.2 | 1.986 | 1.987 | 429/354 |
| master_two_fingers | one_finger with the master two fingers each side, hb and hbr 0.84/0.72 | 58 | 49.3 | 1.562 | 1.529 | 337/279 |
| b_hb_nmos_two | master_two_fingers with hb NMOS two fingers | 60 | 51.0 | 1.443 | 1.404 | 306/297 |
| b_hbr_small | master_two_fingers with hbr 0.42/0.42 | 58 | 47.8 | 1.509 | 1.477 | 326/271 |
| b_hb_two_hbr_small | both of the two above | 60 | 49.5 | 1.408 | 1.368 | 295/290 |
| b_clock_wide | master_two_fingers with clock inverters 0.84/1.20 | 58 | 50.3 | 1.549 | 1.516 | 335/279 |
| a_hb_two_hbr_small | one_finger with hb NMOS two fingers, hbr 0.42/0.42 | 48 | 36.9 | 1.834 | 1.767 | 396/371 |
| a_master_pmos_two | one_finger with master PMOS two fingers | 52 | 43.4 | 1.722 | 1.693 | 327/355 |
| a_master_pmos_two_hb_two | a_master_pmos_two with hb NMOS two fingers, hbr 0.42/0.42 | 54 | 44.1 | 1.807 | 1.775 | 289/372 |
| a_hb_wide_hbr_small | one_finger with hb 0.84 (two fingers)/1.20, hbr 0.42/0.42 | 48 | 38.2 | 1.964 | 1.880 | 424/270 |
| a_hb_wide_two_hbr_small | a_hb_wide_hbr_small with hb PMOS two fingers | 50 | 40.6 | 2.165 | 2.053 | 467/227 |
| a_hb_wide_master_nmos_two | a_hb_wide_hbr_small with master NMOS two fingers | 54 | 43.3 | 1.979 | 1.897 | 427/239 |
| a_hb_wide_transfer_two | a_hb_wide_hbr_small with T2 and T3 two fingers | 52 | 42.3 | 1.836 | 1.769 | 397/258 |
| c_master_pmos_two | one_finger with master PMOS two fingers, hb 0.84/0.84, hbr 0.42/0.42 (chosen) | 52 | 43.0 | 1.517 | 1.484 | 328/282 |
| c_output_nmos_two | chosen with output NMOS two fingers | 53 | 43.9 | 1.581 | 1.544 | 341/266 |
| c_hb_nmos_two | chosen with hb NMOS two fingers | 54 | 44.7 | 1.478 | 1.453 | 296/304 |
| c_transfer_two | chosen with T2 and T3 two fingers | 56 | 47.1 | 1.443 | 1.418 | 312/273 |
| c_master_two | chosen with master NMOS two fingers | 58 | 48.1 | 1.524 | 1.492 | 329/254 |
| c_hb_nmos_two_master_one | c_hb_nmos_two with master PMOS one finger | 48 | 37.5 | 1.893 | 1.815 | 409/304 |
| c_hb_nmos_two_output_kit | c_hb_nmos_two with output inverter 0.74/1.12 | 54 | 44.5 | 1.492 | 1.470 | 298/307 |
| c_hb_pmos_wide | c_hb_nmos_two with hb PMOS 1.20 | 54 | 45.4 | 1.410 | 1.375 | 304/270 |
| c_hb_output_nmos_two | c_hb_nmos_two with output NMOS two fingers | 55 | 45.6 | 1.417 | 1.381 | 306/288 |
| c_hb_pmos_wide_nmos_one | chosen with hb PMOS 1.20 | 52 | 43.8 | 1.563 | 1.529 | 338/250 |
| c_keeper_longer | chosen with keepers L = 0.30 um | 52 | 43.0 | 1.499 | 1.466 | 324/284 |
| c_hbr_least | chosen with hbr 0.30/0.30 | 52 | 42.6 | 1.501 | 1.468 | 324/278 |
