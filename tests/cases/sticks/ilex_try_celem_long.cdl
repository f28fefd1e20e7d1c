* two-input C-element of narrow long devices, sized as the flip-flop's keepers
.SUBCKT ilex_try_celem_long Y A B VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MP0 y_p A VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MP1 Y B y_p VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN0 Y B y_n VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MN1 y_n A VSS VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
.ENDS
