* XOR2_X1: Y = A ^ B; n = NOR2(A,B), Y = AOI21(A, B, n) = !((A & B) | n)
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 s1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 n B s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 s2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 m A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 m B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y n m VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
