# more .params, which the runner does not write
[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
