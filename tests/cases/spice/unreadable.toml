# a corner table cut off in the middle of an entry
[[corner]]
name = "typ_1p20V_25C
process = "tt"
