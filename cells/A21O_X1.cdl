* A21O_X1: X = (A1 & A2) | B1; n = AOI21, X = !n
.SUBCKT A21O_X1 A1 A2 B1 X VDD VSS
*.PININFO A1:I A2:I B1:I X:O VDD:B VSS:B
MP0 z A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 z A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 n B1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 s1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n A2 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
