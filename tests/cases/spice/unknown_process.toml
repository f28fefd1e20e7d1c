# a process that cornerMOSlv has no section for
[[corner]]
name = "typ_1p20V_25C"
process = "typical"
vdd = 1.2
temp = 25
