# ilex-stack

ilex-stack is a standard-cell library for IHP SG13G2 whose cells sit in the same rows as the kit's
sg13g2_stdcell cells. It adds what the kit lacks for space control logic: a flip-flop hardened against
single-event upsets by design (ilex_dfsei_1, after the hold stage of Rajaei's flip-flop) and complex and
wide inverting gates. Every cell is generated from an Hdl21 netlist. The flow turns the netlist into
sticks, a layout drawn with klayout.db, a LEF abstract and an extracted netlist, characterises the
extracted netlist in ngspice into Liberty at two corners, and writes a Verilog model with a specify block
and a one-page datasheet for each cell.

| View | Where |
|---|---|
| Liberty, typ_1p20V_25C and slow_1p08V_125C | views/lib |
| Verilog with specify blocks | views/verilog |
| LEF | views/lef |
| CDL | views/cdl |
| datasheets | doc/datasheets |

doc/characterisation.md says how the Liberty is made.

## Cells

| Cell | Function | Width (sites) | Typical timing (ps) | State |
|---|---|---|---|---|
| ilex_dfsei_1 | Q takes D at the rising edge of CLK, upset-hardened by design | 53 | CLK to Q 346 rise, 311 fall; setup 100, hold 23 | Liberty and arcs pass, SEU rows and area bound pending |
| ilex_aoi22_2 | Y = !(A1&A2 \| B1&B2), drive 2 | 11 | A1 to Y 149 rise, 118 fall | Liberty and arcs pass |
| ilex_aoi22_4 | Y = !(A1&A2 \| B1&B2), drive 4 | 20 | A1 to Y 112 rise, 92 fall | Liberty and arcs pass |
| ilex_oai22_1 | Y = !((A1\|A2)&(B1\|B2)), drive 1 | 7 | A1 to Y 214 rise, 170 fall | Liberty and arcs pass |
| ilex_oai22_2 | Y = !((A1\|A2)&(B1\|B2)), drive 2 | 13 | A1 to Y 148 rise, 123 fall | Liberty and arcs pass |
| ilex_aoi222_1 | Y = !(A1&A2 \| B1&B2 \| C1&C2), drive 1 | 9 | A1 to Y 339 rise, 179 fall | Liberty and arcs pass |
| ilex_nor4_4 | Y = !(A\|B\|C\|D), drive 4, buffered | 18 | A to Y 214 rise, 146 fall | Liberty and arcs pass |

The timing is that of views/lib/ilex_typ_1p20V_25C.lib, as `make liberty` wrote it in `bash .ci/run` pinned to
two cores on a clean clone of commit ebb0791 and as the Verilog models give it. The flip-flop's setup and hold
are those that `make liberty` wrote on commit cc9107b, where the other figures of the table stayed the same.
Delays are at an input slew of 96.6 ps and a load of 23.4 fF, each the slowest side state of its arc. Setup and
hold are at 18.6 ps on D and CLK, each the larger of the D rise and fall value, taken after a clock cycle that
writes the old value and with the clock-to-Q growth rule of doc/characterisation.md.
At the same point the kit's Liberty gives sg13g2_dfrbp_1 a clock-to-Q of 287 ps rise and 262 ps fall. Both
corners, all arcs, energy and leakage are in the datasheets.

The widths are those of build/sticks/report.txt in `bash .ci/run` on a clean clone of commit c3a1bd6. They
first came out this way on commit 0429dd6. doc/cells.md compares them with the kit's cells.

The flip-flop is hardened by its circuit: four C-elements hold the data, so that one struck node cannot
overwrite the other three. No strike on the extracted cell has been judged yet, apart from the two
long_high rows below. The specification's SEU rows (single_node_flips, single_node_cases, sweep_reach,
hold_node_flips_2mA and control_flips) stay in signoff/pending until the SEU bench runs and passes them,
so do not count on upset immunity before then.

## What the sign-off shows today

These results come from `signoff run signoff/ilex.toml` in the same CI run of ebb0791.

- Every drawn cell passes the kit's DRC rules that the sign-off runs, LVS, extraction, the LEF check,
  abutment with the kit's cells and with each other, originality and the logic check of the extracted
  netlist against its Verilog model at both corners.
- Liberty passes at both corners for every cell, and so do the arcs. The sign-off simulated the extracted
  cells again at 216 delay and slew points and found the tables within its 5 % or 2 ps, with a median
  difference of 0.0 % and a largest of 3.4 %. It found the flip-flop working at its setup, hold and pulse
  widths and disturbed 30 % short of them, and pin capacitance, leakage and energy within its factor of
  1.35.
- The clocked setup bench (benches/setup_clocked.sp) writes the old value with a CLK pulse before each
  capture, as in use. It found the Liberty's setup of ilex_dfsei_1 at 18.6 ps within 0.75 ps of its own at
  both corners and for both D edges, against a limit of 5 % or 2 ps (spec row setup_clocked_outside, in
  `signoff run signoff/ilex.toml --only models,spec,rebuilt,lock` on the build of cc9107b).
- The flip-flop's clock-to-Q is 1.3754 times that of sg13g2_dfrbp_1 at typ_1p20V_25C and 1.3601 times at
  slow_1p08V_125C (the speed bench, both cells extracted, limit 1.6).
- Strikes of 2 mA on h and hr in a 20 ns CLK-high phase flip nothing (the long_high rows, 4 cases at each
  corner).
- The routed block uses every row cell as now drawn, and the kit's DRC and LVS find nothing on it (check
  routed in the CI runs of eca697c, doc/block.md).

The sign-off prints four notes that limit what these results mean.

| Note of `signoff run` | Reason | Pending row |
|---|---|---|
| antenna rules are not run | The sign-off has no antenna check. A cell's antenna ratio depends on the wires that a router adds, so it can only be judged on a routed block, from the ANTENNAGATEAREA and ANTENNADIFFAREA that the LEF gives for every pin. | `roadmap:step:block_antenna` |
| density rules run only on cells with density = true | Density rules judge the coverage of a finished tile. A lone cell can never meet them, and fill is added at the block and chip level, so no cell sets density = true. | none |
| wire resistance is extracted only where parasitics = "rc" | The library uses the default C-only extraction, and characterisation must use the very netlist that the sign-off simulates. With parasitics = "rc" the clock-to-Q ratio rose to 1.3993 (typical) and 1.3755 (slow), because the flip-flop's rise grew from 297.0 ps to 302.2 ps at the typical corner (`signoff run` of the spec rows on a copy of c3a1bd6 with that one setting changed). | `roadmap:study:wire_resistance` |
| leakage was not compared in states that the DC operating point loses: ilex_dfsei_1 | With nothing to hold it, a DC operating point of the flip-flop may land in either stored value, and the sign-off leaves out the states where it lost the one it wanted. The characteriser takes each of the eight states with nodesets on h, hr, hb and hbr and stops unless Q holds the stored value there. | none |

Only the verdict SIGNOFF PASS is signed off. Today the verdict is SIGNOFF OPEN, because the SEU rows and
the flip-flop's area bound are not met. Each is a row of signoff/pending.

## Building and testing

You need the tools of this machine on PATH (ngspice 45, Icarus Verilog, KLayout, Magic, Netgen, Yosys,
OpenROAD, OpenSTA), OpenROAD flow scripts in `$FLOW_HOME` and the kit under `$PDK_ROOT/ihp-sg13g2`. Two commands cover everything:

```
make library    # venvs, kit frame and rules, netlists, name check, equivalence, write bench, sticks, layout, LEF,
                # extraction, Liberty, Verilog, datasheets
make check      # the same stages, then the routed block, the unit tests and the sign-off, each stage timed
```

`make library` creates two venvs. `.venv` holds the flow's own packages (klayout, networkx, numpy,
liberty-parser, matplotlib, pytest). `.venv-hdl21` holds Hdl21 and ihp-hdl21, which pin their own
pydantic. Every step writes under `build/`, so you can rerun one step alone (`make layout`, `make lef`).
Each step depends on every module that it imports, because `python -m ilex.deps` writes these
prerequisites into build/deps.mk from the imports, so an edit to any module remakes what it feeds. When
you mean to commit new views, `make views` copies the built CDL, LEF, Liberty and Verilog into `views/`
and the datasheets into doc/datasheets. The sign-off compares the committed views with freshly built ones,
so a stale view fails.

`make liberty` characterises every cell at both corners (ilex/char.py). A cell that fails is left out of
the library with its error in build/lib/failed.txt, and the others are still written. `make verilog` then
writes the models with specify blocks from the typical Liberty, and `make datasheets` the pages.

The project's own ngspice runs (the write bench, characterisation, the sizing and form studies and the
tests) go through ilex/spice.py. It reads the corners from signoff/ilex.limits.toml, writes the same model
lines as the sign-off's decks and runs one thread for each ngspice process, as many processes as the cores
that the process may use.

## Routed block

`make block` places and routes block/ilex_block.v, a small frame decoder with a CRC-8 check, a control
register and an error counter, with OpenROAD flow scripts on the ihp-sg13g2 platform (`$FLOW_HOME`). The
kit's cells and the own cells sit side by side in its rows. Its 25 data registers are ilex_dfsei_1, its
read port maps to ilex_aoi222_1, and one output each instantiates the other gates, so that the block uses
every row cell. The block takes the own LEF, GDS and Liberty from build/ and never builds them, so run
`make library` first. A missing view stops it before synthesis with the file's name, and a failed flow
step stops it with the last lines of that step's log. The flow writes under build/block/, and
build/block/report.md gives the instances by cell, the core area, the utilisation and the worst slack at
both corners from OpenSTA on the routed netlist with its extracted parasitics. `make views` copies the
report to doc/block.md. It names its run, so the sign-off does not hold it equal to a rebuilt one.

The sign-off's routed check takes the final odb and GDS from `[routed]` in signoff/ilex.toml, checks that
the block uses every row cell as now drawn, and runs the kit's DRC and LVS on it.

## Adding a cell

The Makefile finds the cells in cells/, one Hdl21 file for each, and takes the combinational ones from
each file's `description`. You add a cell by writing cells/ilex_NAME_N.py and naming it in `[library]
cells` of signoff/ilex.toml. tests/test_make.py fails while the two lists differ. A cell that needs Metal2
straps says so, with the reason, under `metal2` in its description.

## Sign-off

The library is signed off by the tool `signoff`, which the project needs on PATH and does not contain.
`signoff run signoff/ilex.toml` runs every check (the kit's DRC, LVS, extraction, LEF, abutment with the
kit's cells, originality, logic and timing against fresh ngspice runs, the hardening rows of the
specification and the planted faults). Only the verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending. signoff/ilex.limits.toml is the specification's
part of the configuration and is locked, so never edit it.

The list of what is not met yet is signoff/pending. It names every failing sign-off item and, under
`roadmap:` keys, every planned cell, step, study and planted fault that is not built.

## Layout

| Folder | What it holds |
|---|---|
| cells/ | one Hdl21 netlist for each cell, with its declared function |
| ilex/ | the Python package of the flow |
| benches/ | SPICE benches and the reference netlists of the hardening notes |
| scripts/ | the sizing and form studies, the stage timer and the remake of one cell for a planted fault |
| block/ | the routed block's RTL, timing constraints and flow configuration |
| signoff/ | sign-off configuration and the pending list |
| views/ | committed CDL, LEF, Liberty and Verilog, copied from build/ by `make views` |
| doc/ | datasheets, characterisation, cell widths, the routed block's report, the nor4_4 form study, hardening notes and the design review table |
| tests/ | unit tests, own cases in tests/cases and planted faults in tests/faults |
