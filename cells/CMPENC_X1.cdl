* CMPENC_X1: G = !A & B, EQ = !(A ^ B)
.SUBCKT CMPENC_X1 A B G EQ VDD VSS
*.PININFO A:I B:I G:O EQ:O VDD:B VSS:B
* Bn = !B
MN0 Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* G = NOR2(A, Bn)
MN1 G A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 G Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 s1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 G Bn s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* EQ = AOI21(A, Bn, G) = !(A & Bn | G)
MN3 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 EQ A s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 EQ G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 z Bn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 EQ G z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
