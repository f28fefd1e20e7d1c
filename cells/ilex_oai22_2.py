"""OR-AND-invert 2-2, drive 2"""
from ilex.gates import or_and_invert

description = {
    "kind": "combinational",
    "function": {"Y": "!((A1|A2) & (B1|B2))"},
    "kit_cell": "sg13g2_nor4_2",
}

ilex_oai22_2 = or_and_invert("ilex_oai22_2", [["A1", "A2"], ["B1", "B2"]], fingers=2)
