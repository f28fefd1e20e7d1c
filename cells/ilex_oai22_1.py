"""OR-AND-invert 2-2, drive 1"""
from ilex.gates import or_and_invert

description = {
    "kind": "combinational",
    "function": {"Y": "!((A1|A2) & (B1|B2))"},
    "kit_cell": "sg13g2_a22oi_1",
}

ilex_oai22_1 = or_and_invert("ilex_oai22_1", [["A1", "A2"], ["B1", "B2"]], fingers=1)
