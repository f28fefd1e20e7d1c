* transmission gate with both rows at their full height, so no poly leaves its NMOS gate
.SUBCKT ilex_try_tgate_full B A G VDD VSS
*.PININFO A:I G:I B:O VDD:B VSS:B
MN0 B G A VSS sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MP0 B GB A VDD sg13_lv_pmos m=1 w=1.24u l=130.00n ng=1
MN1 GB G VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 GB G VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
