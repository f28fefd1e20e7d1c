# sign-off library with one cell of cells/ and one cell that has no file
[library]
cells = ["ilex_aoi22_2", "ilex_nand9_1"]
