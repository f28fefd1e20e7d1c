* buffer whose output stage has three fingers
.SUBCKT ilex_try_buf_3f X A VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 X n1 VSS VSS sg13_lv_nmos m=1 w=1.5u l=130.00n ng=3
MP1 X n1 VDD VDD sg13_lv_pmos m=1 w=2.25u l=130.00n ng=3
.ENDS
