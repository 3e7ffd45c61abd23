* AND5_X1: X = NOR2(NAND3(A,B,C), NAND2(D,E))
.SUBCKT AND5_X1 A B C D E X VDD VSS
*.PININFO A:I B:I C:I D:I E:I X:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s2 B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 p C s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 s3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 q E s3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 q E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 X p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 X q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 s4 p VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 X q s4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
