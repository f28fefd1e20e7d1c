# ilex-stack

ilex-stack is a standard-cell library for IHP SG13G2 whose cells sit in the same rows as the kit's
sg13g2_stdcell cells. It adds what the kit lacks for space control logic: a flip-flop that survives a
single-event upset (ilex_dfsei_1, after the hold stage of Rajaei's flip-flop) and complex and wide
inverting gates. Every cell is generated from an Hdl21 netlist. The flow turns the netlist into sticks, a
layout drawn with klayout.db, a LEF abstract, an extracted netlist, Liberty at two corners, a Verilog model
and a datasheet. No kit cell is copied.

## Cells

| Cell | Function | Width (sites) | State |
|---|---|---|---|
| ilex_dfsei_1 | Q takes D at the rising edge of CLK, upset-immune | 53 | drawn, no Liberty yet |
| ilex_aoi22_2 | Y = !(A1&A2 \| B1&B2), drive 2 | 11 | drawn, no Liberty yet |
| ilex_aoi22_4 | Y = !(A1&A2 \| B1&B2), drive 4 | 20 | drawn, no Liberty yet |
| ilex_oai22_1 | Y = !((A1\|A2)&(B1\|B2)), drive 1 | 7 | drawn, no Liberty yet |
| ilex_oai22_2 | Y = !((A1\|A2)&(B1\|B2)), drive 2 | 13 | drawn, no Liberty yet |
| ilex_aoi222_1 | Y = !(A1&A2 \| B1&B2 \| C1&C2), drive 1 | 9 | drawn, no Liberty yet |
| ilex_nor4_4 | Y = !(A\|B\|C\|D), drive 4, buffered | 18 | drawn, no Liberty yet |

The widths are those of `make layout` on the commit that spaced gates by the kit's rules
(build/sticks/report.txt, written by `make sticks-report`).

Every drawn cell passes the kit's DRC, LVS, extraction, the LEF check, abutment with the kit's cells and
with each other, originality and the logic check against its Verilog model in `signoff run`. The widths
are compared with the kit's cells in doc/cells.md. The flip-flop's clock-to-Q is at most 1.38 times that
of sg13g2_dfrbp_1 at both corners (the speed bench of `signoff run` on the same commit,
doc/hardening_notes.md).

The list of what is not met yet is signoff/pending. It names every failing sign-off item and, under
`roadmap:` keys, every planned cell, study and planted fault that is not built.

## Building and testing

You need the tools of this machine on PATH (ngspice 45, Icarus Verilog, KLayout, Magic, Netgen, Yosys,
OpenROAD) and the kit under `$PDK_ROOT/ihp-sg13g2`. Two commands cover everything:

```
make library    # venvs, kit frame and rules, netlists, name check, Verilog, equivalence, write bench, sticks, layout, LEF, extraction
make check      # the same stages, then the unit tests and the sign-off, each stage timed
```

`make library` creates two venvs. `.venv` holds the flow's own packages (klayout, networkx,
numpy, liberty-parser, pytest). `.venv-hdl21` holds Hdl21 and ihp-hdl21, which pin their own pydantic. Every
step writes under `build/`, so you can rerun one step alone (`make layout`, `make lef`). When you mean to
commit new views, `make views` copies the built CDL, LEF and Verilog into `views/`. The sign-off compares the
committed views with freshly built ones, so a stale view fails.

## Sign-off

The library is signed off by the tool `signoff`, which the project needs on PATH and does not contain.
`signoff run signoff/ilex.toml` runs every check (the kit's DRC, LVS, extraction, LEF, abutment with the
kit's cells, originality, logic and timing against fresh ngspice runs, the hardening rows of the
specification and the planted faults). Only the verdict SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in signoff/pending. signoff/ilex.limits.toml is the
specification's part of the configuration and is locked, so never edit it.

## Layout

| Folder | What it holds |
|---|---|
| cells/ | one Hdl21 netlist for each cell, with its declared function |
| ilex/ | the Python package of the flow |
| benches/ | SPICE benches |
| signoff/ | sign-off configuration and the pending list |
| views/ | committed CDL, LEF and Verilog, copied from build/ by `make views` |
| doc/ | cell widths, the nor4_4 form study, hardening notes and the design review table |
| tests/ | unit tests, own cases in tests/cases, files from elsewhere in tests/fixtures, planted faults in tests/faults |
