# ilex_nor4_4 form

ilex_nor4_4 gives Y = !(A|B|C|D) at drive 4. Before the cell is drawn, a single-stage NOR4 and a buffered
form were compared by schematic simulation against the kit's sg13g2_nor4_2. This page gives you the design
of both forms, the figures of that comparison and the form that was chosen.

## Design

The single stage (nor4_single) is sg13g2_nor4_2 at twice the size. Four PMOS devices are in series from VDD
to Y (A next to VDD, D next to Y) and four NMOS devices are in parallel. Each PMOS is 4.48 um in four fingers
and each NMOS is 2.96 um in four fingers.

The buffered form (nor4_buffered) takes a nor2 of A and B and a nor2 of C and D, joins them in a nand2 that
is high when any input is high, and drives Y with an inverter. The chosen cell is the buffered form with the
nand2 at drive 2 (nor4_buffered_nand2_2). Its devices are listed below, and cells/ilex_nor4_4.py and
the subcircuit nor4_buffered_nand2_2 of benches/nor4_form_candidates.sp hold exactly these.

| Stage | Inputs | Output | PMOS | NMOS |
|---|---|---|---|---|
| nor2 | A, B | nor_ab | 1.12 um, 1 finger, two in series | 0.74 um, 1 finger, two in parallel |
| nor2 | C, D | nor_cd | 1.12 um, 1 finger, two in series | 0.74 um, 1 finger, two in parallel |
| nand2 | nor_ab, nor_cd | any | 2.24 um, 2 fingers, two in parallel | 1.48 um, 2 fingers, two in series |
| inverter | any | Y | 4.48 um, 4 fingers | 2.96 um, 4 fingers |

nor4_buffered is the same circuit with the nand2 at drive 1 (1.12 um PMOS, 0.74 um NMOS, 1 finger). Every
device has L = 0.13 um, and no finger is wider than 0.74 um (NMOS) or 1.12 um (PMOS), so every form stays
inside the layout generator's limits of 0.96 um and 1.24 um.

## Area

The study ran before any form was drawn, so the widths below are estimates from gate columns. A gate column holds one
PMOS and one NMOS finger, and each form is taken to be as wide as kit cells with the same gate columns placed
side by side. The kit widths are the SIZE lines of the kit's sg13g2_stdcell LEF, in 0.48 um sites. A drawn
buffered cell can come out narrower, because its stages can share their edges.

| Form | Gate columns | Estimated width (sites) | Kit cells it is compared with |
|---|---|---|---|
| nor4_single | 16 | 24 | sg13g2_nor4_2 twice (12 sites each) |
| nor4_buffered | 10 | 18 | sg13g2_nor2_1 twice (4 sites each), sg13g2_nand2_1 (4 sites), sg13g2_inv_4 (6 sites) |
| nor4_buffered_nand2_2 | 12 | 20 | sg13g2_nor2_1 twice, sg13g2_nand2_2 (6 sites), sg13g2_inv_4 |
| sg13g2_nor4_2 | 8 | 12, its real width | itself |

The area bound of ilex_nor4_4 is 26 sites, so every form fits it. The chosen form came out 20 sites wide
on the first layout step (9.60 um, 12 gate columns and one diffusion gap), as the estimate gave. With
gates spaced by the kit's rules it is 18 sites (8.64 um, 12 gate columns and no gap).

## Running the study

You run the study from the top of the repository with:

```
scripts/nor4_form
```

It fills benches/nor4_form.sp once for every form, corner, input slew, load and input (192 runs), runs
ngspice with one thread in a folder of its own under build/study/nor4_form/ and as many runs at once as
the cores that the script may use, and writes build/study/nor4_form/report.md. It took about 90 s with
four runs at once. The command exits non-zero when a run fails, a measure is missing or Y does not settle
within 5 % of a rail before each edge.

One input rises and falls on a straight ramp whose 20-80 % time is the input slew, and the other three
inputs stay low. Y carries the load capacitor. The input slews are 18.6 ps and 174 ps, the first and third
input transitions of the kit's Liberty tables, and the loads are 5 fF, 20 fF and 100 fF. The corners are
the two of the locked limits (typ_1p20V_25C and slow_1p08V_125C), read by ilex/spice.py.

Delays are taken from the input at VDD/2 to Y at VDD/2, and output slews between 20 % and 80 % of VDD on Y.
The input capacitance is the charge drawn from the input source over each edge, divided by VDD and averaged
over both edges. sg13g2_nor4_2 comes from the kit's SPICE netlist. Its diffusion areas equal the ones the
kit's model computes for devices without them, so the candidates, which carry none, are on the same
footing.

tests/test_nor4_form.py checks that the script reads a good printout and refuses a missing measure and a
garbled number. It also runs one case with its waveform written, checks both delays against the crossings
read from that waveform, and checks that the exported ilex_nor4_4 has exactly the devices of
nor4_buffered_nand2_2.

## Results

The table was made by scripts/nor4_form on this repository's netlists. Each timing cell gives the figure
at 5 fF / 20 fF / 100 fF, and every figure is the largest over inputs A to D. In the single stage and in
sg13g2_nor4_2, input A (next to VDD) is the slowest for the rising output, because it must also charge the
inner nodes of the PMOS stack. In the buffered forms, input C is the slowest. The input capacitance is the
largest input over all loads.

| Form | Corner | Input slew | Rise delay (ps) | Fall delay (ps) | Rise slew (ps) | Fall slew (ps) | Input capacitance (fF) |
|---|---|---|---|---|---|---|---|
| nor4_single | typ_1p20V_25C | 18.6ps | 96.7 / 142.2 / 378.3 | 24.6 / 34.1 / 81.5 | 72.6 / 132.9 / 453.8 | 18.6 / 31.3 / 92.4 | 12.66 |
| nor4_single | typ_1p20V_25C | 174ps | 135.2 / 181.2 / 417.6 | 78.7 / 96.3 / 152.5 | 91.7 / 141.0 / 453.8 | 47.1 / 57.5 / 100.6 | 12.66 |
| nor4_single | slow_1p08V_125C | 18.6ps | 148.2 / 219.3 / 590.3 | 35.6 / 51.4 / 130.6 | 111.2 / 205.0 / 702.8 | 31.0 / 51.6 / 152.2 | 11.89 |
| nor4_single | slow_1p08V_125C | 174ps | 197.0 / 267.8 / 640.4 | 102.4 / 124.0 / 203.1 | 119.1 / 205.4 / 702.8 | 54.7 / 67.6 / 152.5 | 11.89 |
| nor4_buffered | typ_1p20V_25C | 18.6ps | 180.2 / 199.4 / 264.1 | 114.2 / 129.4 / 181.4 | 31.2 / 45.5 / 118.7 | 23.4 / 34.5 / 90.0 | 3.75 |
| nor4_buffered | typ_1p20V_25C | 174ps | 227.6 / 246.8 / 311.5 | 172.9 / 188.1 / 240.1 | 31.3 / 45.5 / 118.7 | 23.5 / 34.5 / 90.1 | 3.75 |
| nor4_buffered | slow_1p08V_125C | 18.6ps | 283.2 / 313.3 / 414.3 | 175.1 / 199.3 / 283.7 | 49.3 / 70.9 / 184.0 | 36.2 / 54.2 / 146.6 | 3.56 |
| nor4_buffered | slow_1p08V_125C | 174ps | 339.9 / 370.0 / 471.0 | 243.5 / 267.6 / 352.0 | 49.3 / 71.0 / 184.0 | 36.3 / 54.2 / 146.7 | 3.56 |
| nor4_buffered_nand2_2 | typ_1p20V_25C | 18.6ps | 170.5 / 186.5 / 246.5 | 98.4 / 111.0 / 158.8 | 23.0 / 36.4 / 111.4 | 16.2 / 26.7 / 83.4 | 3.75 |
| nor4_buffered_nand2_2 | typ_1p20V_25C | 174ps | 219.7 / 235.7 / 295.7 | 162.0 / 174.5 / 222.3 | 23.0 / 36.4 / 111.4 | 16.3 / 26.8 / 83.4 | 3.75 |
| nor4_buffered_nand2_2 | slow_1p08V_125C | 18.6ps | 265.0 / 289.9 / 383.5 | 151.4 / 171.4 / 249.9 | 35.7 / 56.3 / 172.4 | 25.2 / 42.5 / 137.1 | 3.56 |
| nor4_buffered_nand2_2 | slow_1p08V_125C | 174ps | 322.1 / 346.9 / 440.6 | 221.9 / 241.9 / 320.4 | 35.8 / 56.4 / 172.4 | 25.2 / 42.6 / 137.1 | 3.56 |
| sg13g2_nor4_2 | typ_1p20V_25C | 18.6ps | 117.1 / 206.8 / 676.8 | 28.7 / 47.2 / 139.0 | 96.2 / 216.7 / 857.9 | 23.9 / 48.1 / 168.0 | 6.72 |
| sg13g2_nor4_2 | typ_1p20V_25C | 174ps | 156.9 / 246.3 / 717.6 | 86.9 / 115.5 / 209.7 | 109.9 / 217.9 / 857.9 | 51.7 / 68.5 / 168.7 | 6.72 |
| sg13g2_nor4_2 | slow_1p08V_125C | 18.6ps | 180.4 / 320.9 / 1060.5 | 42.5 / 73.6 / 226.8 | 147.8 / 335.0 / 1329.9 | 39.8 / 79.2 / 277.7 | 6.33 |
| sg13g2_nor4_2 | slow_1p08V_125C | 174ps | 229.6 / 370.4 / 1112.5 | 112.5 / 147.2 / 299.0 | 150.7 / 335.0 / 1329.9 | 60.2 / 87.1 / 277.5 | 6.34 |

As a check on the bench, sg13g2_nor4_2 driven on D at the typical corner with an 18.6 ps input and
100 fF comes within 5 % of the arc from D to Y in the kit's typical-corner Liberty (640 ps rise and 129 ps
fall against 655 ps and 135 ps). Note that all of these figures are schematic figures with no wiring.

## Choice

ilex_nor4_4 takes the buffered form with the nand2 at drive 2. Its output is a drive-4 inverter, so from
20 fF to 100 fF its rise delay grows by 0.75 ps for every femtofarad where the single stage's PMOS stack
grows by 2.95 ps (typical corner, 18.6 ps input), and at 100 fF its worst delay is 246.5 ps against 378.3 ps
for the single stage (383.5 ps against 590.3 ps at the slow corner). It does this with 3.75 fF on each input
instead of 12.66 fF and in an estimated 20 sites instead of 24, and the nand2 at drive 2 costs two sites over
nor4_buffered while taking 8 ps to 34 ps off every delay at the same input capacitance.

Note that the single stage has the faster falling output at every load and the faster rising output up to
20 fF, because the buffered form always pays for three stages. If you drive only a few gates (near 5 fF),
sg13g2_nor4_2 is faster than ilex_nor4_4 and narrower.
