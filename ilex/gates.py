"""Complex gate netlists"""
from ilex.devices import Cell

# finger widths of the kit's two-input cells (sg13g2_a22oi_1, sg13g2_nor2_1)
NMOS_WIDTH = 0.74
PMOS_WIDTH = 1.12


def and_or_invert(name, groups, fingers):
    """!(AND of each group, ORed): series NMOS for each group, parallel PMOS levels in series."""
    cell = Cell(name, ["Y"], sorted(pin for group in groups for pin in group))

    # pull-down, one series stack for each group, its first pin next to Y
    for index, group in enumerate(groups):
        upper = "Y"
        for depth, pin in enumerate(group):
            lower = "VSS" if depth == len(group) - 1 else f"n{index}_{depth}"
            cell.nmos(f"n_{pin}", upper, pin, lower, NMOS_WIDTH, fingers)
            upper = lower

    # pull-up, one parallel level for each group, the first group next to VDD
    lower = "VDD"
    for index, group in enumerate(groups):
        upper = "Y" if index == len(groups) - 1 else f"p{index}"
        for pin in group:
            cell.pmos(f"p_{pin}", upper, pin, lower, PMOS_WIDTH, fingers)
        lower = upper
    return cell.module


def or_and_invert(name, groups, fingers):
    """!(OR of each group, ANDed): series PMOS for each group, parallel NMOS levels in series."""
    cell = Cell(name, ["Y"], sorted(pin for group in groups for pin in group))

    # pull-up, one series stack for each group, its first pin next to Y
    for index, group in enumerate(groups):
        lower = "Y"
        for depth, pin in enumerate(group):
            upper = "VDD" if depth == len(group) - 1 else f"p{index}_{depth}"
            cell.pmos(f"p_{pin}", lower, pin, upper, PMOS_WIDTH, fingers)
            lower = upper

    # pull-down, one parallel level for each group, the first group next to VSS
    upper = "VSS"
    for index, group in enumerate(groups):
        lower = "Y" if index == len(groups) - 1 else f"n{index}"
        for pin in group:
            cell.nmos(f"n_{pin}", lower, pin, upper, NMOS_WIDTH, fingers)
        upper = lower
    return cell.module
