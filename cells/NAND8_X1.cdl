* NAND8_X1: Y = NAND2(NOR2(NAND2(A,B), NAND2(C,D)), NOR2(NAND2(E,F), NAND2(G,H))); 28 transistors
.SUBCKT NAND8_X1 A B C D E F G H Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I Y:O VDD:B VSS:B
* p1 = NAND2(A,B)
MN0 t1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 p1 B t1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p2 = NAND2(C,D)
MN2 t2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 p2 D t2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 p2 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p3 = NAND2(E,F)
MN4 t3 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 p3 F t3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 p3 E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 p3 F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p4 = NAND2(G,H)
MN6 t4 G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 p4 H t4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 p4 G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP7 p4 H VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* r1 = NOR2(p1,p2), r2 = NOR2(p3,p4)
MN8 r1 p1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 r1 p2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP8 u1 p1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP9 r1 p2 u1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN10 r2 p3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 r2 p4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 u2 p3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP11 r2 p4 u2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* Y = NAND2(r1, r2)
MN12 t5 r1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 Y r2 t5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP12 Y r1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP13 Y r2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
