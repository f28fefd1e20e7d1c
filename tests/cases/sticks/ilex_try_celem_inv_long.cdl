* C-element of narrow long devices beside an inverter of wide long devices, sharing VSS and VDD
.SUBCKT ilex_try_celem_inv_long Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 c_p A VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MP1 c B c_p VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN0 c B c_n VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MN1 c_n A VSS VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MN2 Y c VSS VSS sg13_lv_nmos m=1 w=740.00n l=260.00n ng=1
MP2 Y c VDD VDD sg13_lv_pmos m=1 w=1.12u l=260.00n ng=1
.ENDS
