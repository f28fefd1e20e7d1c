"""Upset-immune D flip-flop"""
from ilex.devices import Cell, LENGTH

description = {
    "kind": "flipflop",
    "function": {"Q": "IQ"},
    "ff": {"clocked_on": "CLK", "next_state": "D"},
    "labels": ["h", "hr", "hb", "hbr", "x", "xr", "xb", "xbr", "clkb_a", "clkb_b"],
    # Route the clock complements and the hold nodes before the other nets. Their wiring load sets
    # clock-to-Q, and nets routed first take the shortest paths.
    "route_first": ["clkb_a", "clkb_b", "hb", "h", "hr", "hbr"],
    # Let the router close nets with Metal2 straps, which the LEF declares as obstructions.
    "metal2": "on GatPoly and Metal1 alone the router does not close this cell within its widening count, "
              "and every pin keeps a free Metal2 landing above its pad",
    "kit_cell": "sg13g2_dfrbp_1",
}

# finger width (um) of each row, fingers and gate length of every device group
SIZES = {
    "clock": {"n": 0.74, "p": 0.80},
    "t_in": {"n": 0.84, "p": 1.20},
    "master_inverter": {"n": 0.84, "p": 1.20},
    "master": {"n": 0.84, "p": 1.20, "p_fingers": 2},
    "t_hold": {"n": 0.84, "p": 1.20},
    "hold_b": {"n": 0.84, "p": 0.84},
    "hold_br": {"n": 0.42, "p": 0.42},
    "hold": {"n": 0.15, "p": 0.15, "length": 0.26},
    "output": {"n": 0.84, "p": 1.20},
}


def build(sizes=SIZES):
    cell = Cell("ilex_dfsei_1", ["Q"], ["CLK", "D"])

    def size(group, row):
        entry = sizes[group]
        fingers = entry.get(f"{row}_fingers", entry.get("fingers", 1))
        return {"width": entry[row], "fingers": fingers, "length": entry.get("length", LENGTH)}

    def inverter(group, out, into):
        cell.nmos(f"n_{out}", out, into, "VSS", **size(group, "n"))
        cell.pmos(f"p_{out}", out, into, "VDD", **size(group, "p"))

    def transmission_gate(group, name, a, b, ngate, pgate):
        cell.nmos(f"n_{name}", b, ngate, a, **size(group, "n"))
        cell.pmos(f"p_{name}", b, pgate, a, **size(group, "p"))

    def c_element(group, out, first, second):
        # two series devices each side, the first input next to the supply
        cell.pmos(f"p_{out}_1", f"{out}_p", first, "VDD", **size(group, "p"))
        cell.pmos(f"p_{out}_2", out, second, f"{out}_p", **size(group, "p"))
        cell.nmos(f"n_{out}_2", out, second, f"{out}_n", **size(group, "n"))
        cell.nmos(f"n_{out}_1", f"{out}_n", first, "VSS", **size(group, "n"))

    def master_latch(x, xb, clkb, partner):
        # drive x while CLK is high from a clocked C-element of both branches, so that a
        # struck x or xb leaves it floating and h restores it through T2
        inverter("master_inverter", xb, x)
        cell.pmos(f"p_{x}_1", f"{x}_p1", xb, "VDD", **size("master", "p"))
        cell.pmos(f"p_{x}_2", f"{x}_p2", partner, f"{x}_p1", **size("master", "p"))
        cell.pmos(f"p_{x}_3", x, clkb, f"{x}_p2", **size("master", "p"))
        cell.nmos(f"n_{x}_3", x, "CLK", f"{x}_n2", **size("master", "n"))
        cell.nmos(f"n_{x}_2", f"{x}_n2", partner, f"{x}_n1", **size("master", "n"))
        cell.nmos(f"n_{x}_1", f"{x}_n1", xb, "VSS", **size("master", "n"))

    # local clocks
    inverter("clock", "clkb_a", "CLK")
    inverter("clock", "clkb_b", "CLK")

    # transfer stage
    transmission_gate("t_in", "t0", "D", "x", "clkb_a", "CLK")
    master_latch("x", "xb", "clkb_a", "xbr")
    transmission_gate("t_hold", "t2", "x", "h", "CLK", "clkb_a")
    transmission_gate("t_in", "t1", "D", "xr", "clkb_b", "CLK")
    master_latch("xr", "xbr", "clkb_b", "xb")
    transmission_gate("t_hold", "t3", "xr", "hr", "CLK", "clkb_b")

    # hold stage, mirrored stacks in the redundant copies
    c_element("hold_b", "hb", "h", "hr")
    c_element("hold_br", "hbr", "hr", "h")
    c_element("hold", "h", "hb", "hbr")
    c_element("hold", "hr", "hbr", "hb")

    # output
    inverter("output", "Q", "hb")
    return cell.module


ilex_dfsei_1 = build()
