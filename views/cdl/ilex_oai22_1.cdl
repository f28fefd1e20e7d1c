* ilex.export from cells/ilex_oai22_1.py
.SUBCKT ilex_oai22_1 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MP0 Y A1 p0_0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p0_0 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y B1 p1_0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p1_0 B2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 n0 A1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n0 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 Y B2 n0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
.ENDS
