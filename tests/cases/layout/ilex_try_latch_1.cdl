* transparent-high latch with transmission gates, for layout tests
.SUBCKT ilex_try_latch_1 Q D GATE VDD VSS
*.PININFO D:I GATE:I Q:O VDD:B VSS:B
MN0 gb GATE VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP0 gb GATE VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN1 m GATE D VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 m gb D VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MN2 mb m VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP2 mb m VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1
MN3 f mb VSS VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP3 f mb VDD VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN4 m gb f VSS sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MP4 m GATE f VDD sg13_lv_pmos m=1 w=300.00n l=130.00n ng=1
MN5 Q mb VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP5 Q mb VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
