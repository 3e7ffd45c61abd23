* CMPMRGP_X2: G = !(GN1 & (EQN1 | GN0)), EQ = !(EQN1 | EQN0) with EQ at twice the drive
.SUBCKT CMPMRGP_X2 GN1 EQN1 GN0 EQN0 G EQ VDD VSS
*.PININFO GN1:I EQN1:I GN0:I EQN0:I G:O EQ:O VDD:B VSS:B
* NOR2 for EQ, two fingers
MP0 s1 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 EQ EQN0 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 s4 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 EQ EQN0 s4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 EQ EQN1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN1 EQ EQN0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
* OAI21 for G
MP4 G GN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 s2 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 G GN0 s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 z EQN1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 z GN0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 G GN1 z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
