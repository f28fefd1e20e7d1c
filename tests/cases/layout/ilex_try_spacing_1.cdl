* a series stack of three, a parallel pair and a transmission gate, for the spacing tests
.SUBCKT ilex_try_spacing_1 Y Z Q A B C D E G GB P VDD VSS
*.PININFO A:I B:I C:I D:I E:I G:I GB:I P:I Q:O Y:O Z:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN2 n2 C VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Z D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Z E VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN3 Q G P VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP3 Q GB P VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
