* XNOR2_X2: y1 = XNOR2 (NAND2 + OAI21, as XNOR2_X1); yb = !y1; Y = !yb with two fingers
.SUBCKT XNOR2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 n B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 y1 n m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 s2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 y1 B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 y1 n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 yb y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 yb y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 Y yb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP6 Y yb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
