* AND-OR-invert 2-2 at drive 2, two fingers per device, for layout tests
.SUBCKT ilex_try_aoi22_2 Y A1 A2 B1 B2 VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MN0 na A2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN1 Y A1 na VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN2 nb B2 VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MN3 Y B1 nb VSS sg13_lv_nmos m=1 w=1.48u l=130.00n ng=2
MP0 pm A1 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP1 pm A2 VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP2 Y B1 pm VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
MP3 Y B2 pm VDD sg13_lv_pmos m=1 w=2.24u l=130.00n ng=2
.ENDS
