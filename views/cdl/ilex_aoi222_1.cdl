* ilex.export from cells/ilex_aoi222_1.py
.SUBCKT ilex_aoi222_1 Y A1 A2 B1 B2 C1 C2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I C2:I Y:O VDD:B VSS:B
MN0 Y A1 n0_0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n0_0 A2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 Y B1 n1_0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 n1_0 B2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 Y C1 n2_0 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 n2_0 C2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p0 A1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p0 A2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p1 B1 p0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p1 B2 p0 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y C1 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 Y C2 p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
