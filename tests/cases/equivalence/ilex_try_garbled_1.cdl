* garbled on purpose: a device line cut short
.SUBCKT ilex_try_garbled_1 Y A VDD VSS
MN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
