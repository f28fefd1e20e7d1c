"""NOR4, drive 4"""
from ilex.devices import Cell
from ilex.gates import NMOS_WIDTH, PMOS_WIDTH

description = {
    "kind": "combinational",
    "function": {"Y": "!(A|B|C|D)"},
    # The kit cell of the same class is two sg13g2_nor4_2, and the datasheet compares with one of them.
    "kit_cell": "sg13g2_nor4_2",
}

cell = Cell("ilex_nor4_4", ["Y"], ["A", "B", "C", "D"])

# nor2 of each input pair
for first, second in (("A", "B"), ("C", "D")):
    pair = (first + second).lower()
    cell.pmos(f"p_{first}", f"pull_{pair}", first, "VDD", PMOS_WIDTH)
    cell.pmos(f"p_{second}", f"nor_{pair}", second, f"pull_{pair}", PMOS_WIDTH)
    cell.nmos(f"n_{first}", f"nor_{pair}", first, "VSS", NMOS_WIDTH)
    cell.nmos(f"n_{second}", f"nor_{pair}", second, "VSS", NMOS_WIDTH)

# nand2 at drive 2, high when any input is
cell.pmos("p_ab", "any", "nor_ab", "VDD", PMOS_WIDTH, 2)
cell.pmos("p_cd", "any", "nor_cd", "VDD", PMOS_WIDTH, 2)
cell.nmos("n_ab", "any", "nor_ab", "stack", NMOS_WIDTH, 2)
cell.nmos("n_cd", "stack", "nor_cd", "VSS", NMOS_WIDTH, 2)

# output inverter at drive 4
cell.pmos("p_y", "Y", "any", "VDD", PMOS_WIDTH, 4)
cell.nmos("n_y", "Y", "any", "VSS", NMOS_WIDTH, 4)

ilex_nor4_4 = cell.module
