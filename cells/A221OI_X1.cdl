* A221OI_X1: Y = !((A1 & A2) | (B1 & B2) | C1)
.SUBCKT A221OI_X1 A1 A2 B1 B2 C1 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I Y:O VDD:B VSS:B
MP0 za A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 za A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 zb B1 za VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 zb B2 za VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y C1 zb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 s1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A1 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 s2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B1 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y C1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
