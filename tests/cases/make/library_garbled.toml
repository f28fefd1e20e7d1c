# sign-off file that does not parse
[library]
cells = ["ilex_aoi22_2", "ilex_nor4_4"
