"""Upset-immune D flip-flop"""
import hdl21
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS, IhpMosParams

LENGTH = 0.13

description = {
    "kind": "flipflop",
    "function": {"Q": "IQ"},
    "ff": {"clocked_on": "CLK", "next_state": "D"},
    "labels": ["h", "hr", "hb", "hbr", "x", "xr", "xb", "xbr", "clkb_a", "clkb_b"],
}


def build():
    cell = hdl21.Module(name="ilex_dfsei_1")
    cell.add(hdl21.Output(name="Q"))
    cell.add(hdl21.Input(name="CLK"))
    cell.add(hdl21.Input(name="D"))
    cell.add(hdl21.Port(name="VDD"))
    cell.add(hdl21.Port(name="VSS"))

    def net(name):
        found = cell.get(name)
        return found if found is not None else cell.add(hdl21.Signal(name=name))

    def nmos(name, drain, gate, source, width):
        device = LV_NMOS(IhpMosParams(w=width, l=LENGTH))
        cell.add(device(d=net(drain), g=net(gate), s=net(source), b=cell.VSS), name=name)

    def pmos(name, drain, gate, source, width):
        device = LV_PMOS(IhpMosParams(w=width, l=LENGTH))
        cell.add(device(d=net(drain), g=net(gate), s=net(source), b=cell.VDD), name=name)

    def inverter(name, out, into, nwidth, pwidth):
        nmos(f"n_{name}", out, into, "VSS", nwidth)
        pmos(f"p_{name}", out, into, "VDD", pwidth)

    def transmission_gate(name, a, b, ngate, pgate):
        nmos(f"n_{name}", b, ngate, a, 0.74)
        pmos(f"p_{name}", b, pgate, a, 1.12)

    def c_element(out, first, second, width):
        # two series devices each side, the first input next to the supply
        pmos(f"p_{out}_1", f"{out}_p", first, "VDD", width)
        pmos(f"p_{out}_2", out, second, f"{out}_p", width)
        nmos(f"n_{out}_2", out, second, f"{out}_n", width)
        nmos(f"n_{out}_1", f"{out}_n", first, "VSS", width)

    def master_latch(x, xb, clkb, partner):
        # drive x while CLK is high from a clocked C-element of both branches, so that a
        # struck x or xb leaves it floating and h restores it through T2
        inverter(xb, xb, x, 0.42, 0.64)
        pmos(f"p_{x}_1", f"{x}_p1", xb, "VDD", 1.12)
        pmos(f"p_{x}_2", f"{x}_p2", partner, f"{x}_p1", 1.12)
        pmos(f"p_{x}_3", x, clkb, f"{x}_p2", 1.12)
        nmos(f"n_{x}_3", x, "CLK", f"{x}_n2", 0.52)
        nmos(f"n_{x}_2", f"{x}_n2", partner, f"{x}_n1", 0.52)
        nmos(f"n_{x}_1", f"{x}_n1", xb, "VSS", 0.52)

    # local clocks
    inverter("clkb_a", "clkb_a", "CLK", 0.74, 1.12)
    inverter("clkb_b", "clkb_b", "CLK", 0.74, 1.12)

    # transfer stage
    transmission_gate("t0", "D", "x", "clkb_a", "CLK")
    master_latch("x", "xb", "clkb_a", "xbr")
    transmission_gate("t2", "x", "h", "CLK", "clkb_a")
    transmission_gate("t1", "D", "xr", "clkb_b", "CLK")
    master_latch("xr", "xbr", "clkb_b", "xb")
    transmission_gate("t3", "xr", "hr", "CLK", "clkb_b")

    # hold stage, mirrored stacks in the redundant copies
    c_element("hb", "h", "hr", 0.3)
    c_element("hbr", "hr", "h", 0.3)
    c_element("h", "hb", "hbr", 0.15)
    c_element("hr", "hbr", "hb", 0.15)

    # output
    inverter("q", "Q", "hb", 0.74, 1.12)
    return cell


ilex_dfsei_1 = build()
