* XNOR2_X1: Y = !(A ^ B); n = NAND2(A,B), Y = OAI21(A, B, n) = !((A | B) & n)
.SUBCKT XNOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 n B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y n m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 s2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
