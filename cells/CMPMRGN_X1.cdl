* CMPMRGN_X1: GN = !(G1 | (EQ1 & G0)), EQN = !(EQ1 & EQ0)
.SUBCKT CMPMRGN_X1 G1 EQ1 G0 EQ0 GN EQN VDD VSS
*.PININFO G1:I EQ1:I G0:I EQ0:I GN:O EQN:O VDD:B VSS:B
* NAND2 for EQN
MN0 s1 EQ1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 EQN EQ0 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 EQN EQ1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 EQN EQ0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* AOI21 for GN
MN2 GN G1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 s2 EQ1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 GN G0 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 z EQ1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 z G0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 GN G1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
