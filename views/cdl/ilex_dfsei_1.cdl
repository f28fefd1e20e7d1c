* ilex.export from cells/ilex_dfsei_1.py
.SUBCKT ilex_dfsei_1 Q CLK D VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
MN0 clkb_a CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 clkb_a CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN1 clkb_b CLK VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP1 clkb_b CLK VDD VDD sg13_lv_pmos m=1 w=800.00n l=130.00n ng=1
MN2 x clkb_a D VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP2 x CLK D VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN3 xb x VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP3 xb x VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP4 x_p1 xb VDD VDD sg13_lv_pmos m=1 w=2.40u l=130.00n ng=2
MP5 x_p2 xbr x_p1 VDD sg13_lv_pmos m=1 w=2.40u l=130.00n ng=2
MP6 x clkb_a x_p2 VDD sg13_lv_pmos m=1 w=2.40u l=130.00n ng=2
MN4 x CLK x_n2 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN5 x_n2 xbr x_n1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN6 x_n1 xb VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN7 h CLK x VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP7 h clkb_a x VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN8 xr clkb_b D VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP8 xr CLK D VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MN9 xbr xr VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP9 xbr xr VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP10 xr_p1 xbr VDD VDD sg13_lv_pmos m=1 w=2.40u l=130.00n ng=2
MP11 xr_p2 xb xr_p1 VDD sg13_lv_pmos m=1 w=2.40u l=130.00n ng=2
MP12 xr clkb_b xr_p2 VDD sg13_lv_pmos m=1 w=2.40u l=130.00n ng=2
MN10 xr CLK xr_n2 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN11 xr_n2 xb xr_n1 VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN12 xr_n1 xbr VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN13 hr CLK xr VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP13 hr clkb_b xr VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
MP14 hb_p h VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP15 hb hr hb_p VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MN14 hb hr hb_n VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MN15 hb_n h VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP16 hbr_p hr VDD VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MP17 hbr h hbr_p VDD sg13_lv_pmos m=1 w=420.00n l=130.00n ng=1
MN16 hbr h hbr_n VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MN17 hbr_n hr VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1
MP18 h_p hb VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MP19 h hbr h_p VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN18 h hbr h_n VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MN19 h_n hb VSS VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MP20 hr_p hbr VDD VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MP21 hr hb hr_p VDD sg13_lv_pmos m=1 w=150.00n l=260.00n ng=1
MN20 hr hb hr_n VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MN21 hr_n hbr VSS VSS sg13_lv_nmos m=1 w=150.00n l=260.00n ng=1
MN22 Q hb VSS VSS sg13_lv_nmos m=1 w=840.00n l=130.00n ng=1
MP22 Q hb VDD VDD sg13_lv_pmos m=1 w=1.20u l=130.00n ng=1
.ENDS
