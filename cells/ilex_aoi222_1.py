"""AND-OR-invert 2-2-2, drive 1"""
from ilex.gates import and_or_invert

description = {
    "kind": "combinational",
    "function": {"Y": "!(A1&A2 | B1&B2 | C1&C2)"},
    "kit_cell": "sg13g2_a221oi_1",
}

ilex_aoi222_1 = and_or_invert("ilex_aoi222_1", [["A1", "A2"], ["B1", "B2"], ["C1", "C2"]], fingers=1)
