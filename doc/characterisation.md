# Characterisation

`make liberty` writes one Liberty file for each corner of the locked limits, build/lib/ilex_typ_1p20V_25C.lib
and build/lib/ilex_slow_1p08V_125C.lib. `make views` copies them to views/lib, where you take them for
synthesis and timing. The Verilog models in views/verilog and the datasheets in doc/datasheets are written
from them.

| Corner | Section of cornerMOSlv | VDD | Temperature |
|---|---|---|---|
| typ_1p20V_25C | mos_tt | 1.20 V | 25 C |
| slow_1p08V_125C | mos_ss | 1.08 V | 125 C |

## What is simulated

The characteriser (ilex/char.py, with ilex/flipflop.py for the flip-flop) simulates the netlists that
`signoff extract` writes to build/extracted, with the simulator options of the sign-off's own decks. The
sign-off simulates the same netlists again, so each table can be held to within 5 % or 2 ps of ngspice.
The netlists hold the wiring capacitance but no wire resistance (pending row
`roadmap:study:wire_resistance`).

Units, thresholds and templates are read from the header of the kit's typical Liberty, so the tables fit
the kit's own. Delays run from 50 % of the input swing to 50 % of the output swing and slews from 20 % to
80 %. Delay, slew and energy tables are 7 input slews (0.0186 to 2.5074 ns) by 7 loads (0.001 to 0.3 pF),
setup and hold tables 4 data slews by 4 clock slews, and pulse widths 4 clock slews. The input is a
straight ramp whose 20 % to 80 % time is the index slew.

Each ngspice session loads one cell at one corner once and then runs one group of arcs. Between points it
changes the input sources and the load with `alter`. The flip-flop's stored value is chosen with
`alterparam` and `reset` of a nodeset on its hold nodes. The setup, hold and pulse-width runs then write
it again with a CLK pulse, as described under the flip-flop below. The sessions run side by side, one
thread each, as many as the cores that the process may use. There are 80 sessions for the seven cells at
both corners.

## Combinational cells

Every arc has one timing group with no `when`, so its tables hold the slowest side state at each point.
Every side state that sensitises the arc is simulated at the corners and the centre of the table, and
the whole table is run for each state that is slowest at any of those points. Each table point then
takes the slowest of those states. The output slew and the energy come from the same run.

| Figure | How it is taken |
|---|---|
| internal energy | energy from VDD over the run, less the leakage of the states before and after the edge and, where the output rises, the load's C VDD² |
| pin capacitance | charge drawn from the input source over its swing, at 0.0966 ns and 0.0234 pF in the slowest state |
| leakage | power from every source (VDD and each input held high) at the operating point of every input state |

A run grows its window until the output rests within 1 % of VDD of its level at the operating point after
the edge, at most 4 times. An output that never leaves its rail stops the cell with the side state that
does not sensitise the arc, and one that does not settle stops it with the point.

## The flip-flop

| Figure | Rule |
|---|---|
| clock-to-Q | D settles 0.5 ns before the clock edge, both Q edges, 7 by 7 |
| setup and hold | least offset of D from the clock edge at which Q settles at the new value, clock-to-Q is at most 10 % above its value with D settled early, and x = xr and h = hr after capture (within 10 % of VDD), bisected to 2 ps at a load of 1 fF |
| minimum pulse width, CLK high | least width after which Q, h, hr, hb and hbr end as after a long pulse, with hb and hbr already written where CLK falls, both data values |
| minimum pulse width, CLK low | least width after which Q, h, hr, hb and hbr end as after a long pulse, both data values |
| CLK energy | a CLK pulse with D equal to the stored value, for each stored value (`when` "!D&!Q" and "D&Q") |
| D energy and capacitance | D edges while CLK is low, where x and xr follow D |
| leakage | every state of CLK, D and the stored value |

Setup, hold and both pulse widths are taken after a clock cycle, as the cell sees them in use. Each run
starts from the operating point of the old value, writes it again with a CLK pulse of 2 ns plus the ramp
while D holds the old value, and keeps CLK low for at least 2 ns after its fall before D moves. For the
CLK-low pulse width, CLK stays high after the rising edge of that pulse, and D moves 2 ns later. The pulse
is needed because the stack nodes of the clocked C-elements that drive x and xr keep the charge of the
last CLK-high phase while CLK is low. An operating point sets them by leakage instead, which makes a late
D edge resolve sooner than in use.

The growth limit matters because just above the capture-failure point the master resolves slowly and Q
arrives much later than the table says. The setup, hold and pulse-width searches run with a truncation
error tolerance (trtol) of 1 instead of the sign-off's 0.15, because they only judge pass or fail. In a
trial at the typical corner this took a third less time and moved no value by more than 1.3 ps. A pulse width is never less than the clock's own ramp (a pulse
that reaches both rails), as in the kit's tables.

## When a cell fails

Each cell is characterised on its own. A cell whose session stops is left out of that corner's library,
and its error, naming the cell, corner, arc and point, goes to build/lib/failed.txt. The library is
written from the cells that finished and the stage goes on, so `signoff run` still judges every other cell
and fails the missing cell's logic, liberty and arcs items.
