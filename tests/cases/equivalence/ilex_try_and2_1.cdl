* two-input AND as a NAND and an inverter
.SUBCKT ilex_try_and2_1 X A B VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 yb A n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n0 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 yb A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 yb B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 X yb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 X yb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
