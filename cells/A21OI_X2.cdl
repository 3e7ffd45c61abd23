* A21OI_X2: Y = !((A1 & A2) | B1), two fingers: NMOS A1-A2 series stacks (s1, s2), PMOS parallel pairs
.SUBCKT A21OI_X2 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 z A1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP1 z A2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP2 Y B1 z VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN0 s1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A1 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 s2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y A1 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y B1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS
