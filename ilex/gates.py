"""Complex gate netlists"""
from ilex.devices import Cell

# finger widths of the kit's two-input cells (sg13g2_a22oi_1, sg13g2_nor2_1)
WIDTH = {"nmos": 0.74, "pmos": 1.12}
NMOS_WIDTH, PMOS_WIDTH = WIDTH["nmos"], WIDTH["pmos"]
RAIL = {"nmos": "VSS", "pmos": "VDD"}
OTHER = {"nmos": "pmos", "pmos": "nmos"}


def inverting_gate(name, groups, fingers, stacked):
    """One series stack of STACKED devices for each group of pins, and in the other row one parallel
    level for each group, the levels in series."""
    cell = Cell(name, ["Y"], sorted(pin for group in groups for pin in group))
    add = {"nmos": cell.nmos, "pmos": cell.pmos}

    # series stacks, the first pin of each next to Y
    for index, group in enumerate(groups):
        inner = "Y"
        for depth, pin in enumerate(group):
            outer = RAIL[stacked] if depth == len(group) - 1 else f"{stacked[0]}{index}_{depth}"
            add[stacked](f"{stacked[0]}_{pin}", inner, pin, outer, WIDTH[stacked], fingers)
            inner = outer

    # parallel levels, the first group next to the rail
    levels = OTHER[stacked]
    outer = RAIL[levels]
    for index, group in enumerate(groups):
        inner = "Y" if index == len(groups) - 1 else f"{levels[0]}{index}"
        for pin in group:
            add[levels](f"{levels[0]}_{pin}", inner, pin, outer, WIDTH[levels], fingers)
        outer = inner
    return cell.module


def and_or_invert(name, groups, fingers):
    """!(AND of each group, ORed)"""
    return inverting_gate(name, groups, fingers, "nmos")


def or_and_invert(name, groups, fingers):
    """!(OR of each group, ANDed)"""
    return inverting_gate(name, groups, fingers, "pmos")
