* ilex.export from cells/ilex_nor4_4.py
.SUBCKT ilex_nor4_4 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 pull_ab A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 nor_ab B pull_ab VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 nor_ab A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 nor_ab B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 pull_cd C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 nor_cd D pull_cd VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 nor_cd C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 nor_cd D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 any nor_ab VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP5 any nor_cd VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MN4 any nor_ab stack VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN5 stack nor_cd VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP6 Y any VDD VDD sg13_lv_pmos m=1 w=4.48u l=130.00n ng=4
MN6 Y any VSS VSS sg13_lv_nmos m=1 w=2.96u l=130.00n ng=4
.ENDS
