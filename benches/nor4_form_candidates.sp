* ilex_nor4_4 candidate forms

* single stage at twice the size of sg13g2_nor4_2, D next to Y
.subckt nor4_single Y A B C D VDD VSS
XP_A pull_a A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XP_B pull_b B pull_a VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XP_C pull_c C pull_b VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XP_D Y D pull_c VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XN_A Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XN_B Y B VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XN_C Y C VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
XN_D Y D VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
.ends

* nor2 of A and B, nor2 of C and D, nand2 of both, drive-4 inverter
.subckt nor4_buffered Y A B C D VDD VSS
XP_A pull_ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_B nor_ab B pull_ab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_A nor_ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN_B nor_ab B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_C pull_cd C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_D nor_cd D pull_cd VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_C nor_cd C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN_D nor_cd D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_AB any nor_ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_CD any nor_cd VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_AB any nor_ab stack VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN_CD stack nor_cd VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_Y Y any VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XN_Y Y any VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
.ends

* the same with the nand2 at drive 2
.subckt nor4_buffered_nand2_2 Y A B C D VDD VSS
XP_A pull_ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_B nor_ab B pull_ab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_A nor_ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN_B nor_ab B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_C pull_cd C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XP_D nor_cd D pull_cd VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XN_C nor_cd C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XN_D nor_cd D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XP_AB any nor_ab VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XP_CD any nor_cd VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
XN_AB any nor_ab stack VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XN_CD stack nor_cd VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
XP_Y Y any VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
XN_Y Y any VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
.ends
