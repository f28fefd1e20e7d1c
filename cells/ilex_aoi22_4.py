"""AND-OR-invert 2-2, drive 4"""
from ilex.gates import and_or_invert

description = {
    "kind": "combinational",
    "function": {"Y": "!(A1&A2 | B1&B2)"},
    # The kit cell of the same class is two sg13g2_nor4_2, and the datasheet compares with one of them.
    "kit_cell": "sg13g2_nor4_2",
}

ilex_aoi22_4 = and_or_invert("ilex_aoi22_4", [["A1", "A2"], ["B1", "B2"]], fingers=4)
