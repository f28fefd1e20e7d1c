# Hardening notes for ilex_dfsei_1

These notes record the schematic runs that shaped the transfer stage of ilex_dfsei_1. Every run uses the
kit's cornerMOSlv models at the two library corners, one ngspice thread per run, and the netlists named
below. The strike study on the extracted layout comes later.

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
output inverter. Every device has L = 0.13 um.

| Devices | NMOS width (um) | PMOS width (um) |
|---|---|---|
| clock inverters, output inverter | 0.74 | 1.12 |
| T0 to T3 | 0.74 | 1.12 |
| master inverters (xb, xbr) | 0.42 | 0.64 |
| clocked C-elements driving x, xr (three in series) | 0.52 | 1.12 |
| hb and hbr C-elements | 0.30 | 0.30 |
| h and hr C-elements | 0.15 | 0.15 |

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
| ilex_dfsei_1 | typ_1p20V_25C | 18.6 ps | 560 | 309 | pass |
| ilex_dfsei_1 | typ_1p20V_25C | 2.5074 ns | 904 | 1447 | pass |
| ilex_dfsei_1 | slow_1p08V_125C | 18.6 ps | 842 | 499 | pass |
| ilex_dfsei_1 | slow_1p08V_125C | 2.5074 ns | 1296 | 1695 | pass |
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

The tristate-master rows come from
`python -m ilex.writebench benches/tristate_master_reference.cdl --out build/bench/write_tristate/tristate_master_reference.txt --reference none`.

Writing a 1 is the slow direction. When T2 opens, x shares its charge with h, and the driver of x then
fights the h C-element through T2 until hb and hbr flip. The three series PMOS devices of the clocked
C-element make this fight 100 ps to 130 ps longer than with the clocked inverter at the fast slew.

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
| ilex_dfsei_1 | typ_1p20V_25C | -0.96 | 9.58 | 1.20, 1.20 | 0.000, 0.000 | 1.20 |
| ilex_dfsei_1 | slow_1p08V_125C | -0.82 | 10.15 | 1.08, 1.08 | 0.000, 0.000 | 1.08 |

With the clocked inverter, x latched 0 and h stayed between 0.07 and 0.09 V for the rest of the high phase. h came
back only after CLK fell at 23 ns, and Q kept 1 because hb and hbr held their charge for the 15 ns they
floated. A longer high phase, leakage at 125 C or a second strike on hb or hbr in that time is not
covered by this run. With the clocked C-elements, x floated as soon as xb rose, and the h C-element
restored h and x through T2 within 1.6 ns (typical) and 2.2 ns (slow) of the strike. The clocked
C-elements were therefore adopted, at a cost of four transistors over the first cut.
