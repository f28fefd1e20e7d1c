# vdd written with its unit, so it is a string
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = "1.2 V"
temp = 25
