* tie-high cell, a PMOS held on by its gate on VSS
.SUBCKT ilex_try_tiehi_1 L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MP0 L_HI VSS VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
