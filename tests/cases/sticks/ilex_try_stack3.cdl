* three-input C-element stack with the widest single fingers
.SUBCKT ilex_try_stack3 Y A B C VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP1 p2 B p1 VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP2 Y C p2 VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN2 Y C n2 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN1 n2 B n1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
.ENDS
