* CMPENCN_X1: GN = !(!A & B), EQN = A ^ B
.SUBCKT CMPENCN_X1 A B GN EQN VDD VSS
*.PININFO A:I B:I GN:O EQN:O VDD:B VSS:B
* An = !A
MN0 An A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 An A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* GN = NAND2(An, B)
MN1 s1 An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 GN B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 GN An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 GN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* EQN = OAI21(An, B, GN) = !((An | B) & GN)
MN3 y An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 EQN GN y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 s2 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 EQN B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 EQN GN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
