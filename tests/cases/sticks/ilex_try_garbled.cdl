* a device line cut short
.SUBCKT ilex_try_garbled Y A VDD VSS
MN0 Y A VSS sg13_lv_nmos w=740.00n l=130.00n
.ENDS
