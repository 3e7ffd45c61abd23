* CMPENC_X1: G = !A & B, EQ = !(A ^ B)
.SUBCKT CMPENC_X1 A B G EQ VDD VSS
*.PININFO A:I B:I G:O EQ:O VDD:B VSS:B
* Bn = !B
MN0 Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* G = NOR2(Bn, A)
MN1 G Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 G A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 s1 Bn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 G A s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* n = NAND2(A, B)
MN3 s2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 n B s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 n B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* EQ = OAI21(A, B, n) = !((A | B) & n)
MN5 m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 EQ n m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 s3 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 EQ B s3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP7 EQ n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
