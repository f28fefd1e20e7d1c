* four-input NOR in three stages, two NORs into a NAND and an inverter
.SUBCKT ilex_try_nor4_4 Y A B C D VDD VSS
*.PININFO A:I B:I C:I D:I Y:O VDD:B VSS:B
MP0 pab A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 ab B pab VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN0 ab A VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 ab B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP2 pcd C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 cd D pcd VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 cd C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN3 cd D VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN4 any ab nany VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN5 nany cd VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP4 any ab VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 any cd VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN6 Y any VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP6 Y any VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
