* O21AI_X2: Y = !((A1 | A2) & B1), two fingers: PMOS A1-A2 series stacks (s1, s2), NMOS parallel pairs
.SUBCKT O21AI_X2 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 s1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y A2 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 s2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y A2 s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y B1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN0 z A1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN1 z A2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN2 Y B1 z VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS
