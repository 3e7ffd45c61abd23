* O21AI_X1: Y = !((A1 | A2) & B1)
.SUBCKT O21AI_X1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 s1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y A2 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 z A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 z A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y B1 z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
