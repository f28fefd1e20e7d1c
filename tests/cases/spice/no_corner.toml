# limits with no [[corner]] entries
[[goal]]
figure = "ilex_dfsei_1.area_um2"
max = 72.58
