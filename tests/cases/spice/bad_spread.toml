# res given as sky130 names it, which the IHP kit has no section for
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
res = "high"
