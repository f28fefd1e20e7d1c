* three PMOS devices in a star on VDD and one NMOS device, so the PMOS row sets the columns and the breaks
.SUBCKT ilex_try_rows_uneven Y1 Y2 Y3 A B C VDD VSS
*.PININFO A:I B:I C:I Y1:O Y2:O Y3:O VDD:B VSS:B
MP0 Y1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y2 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y3 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 Y1 A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
