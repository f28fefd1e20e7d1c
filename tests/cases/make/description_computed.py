"""Cell file whose description is computed"""
from ilex.gates import and_or_invert

KIND = "combinational"

description = {
    "kind": KIND,
    "function": {"Y": "!(A1&A2 | B1&B2)"},
}

ilex_try_aoi22_1 = and_or_invert("ilex_try_aoi22_1", [["A1", "A2"], ["B1", "B2"]], fingers=1)
