* AND4_X1: X = A & B & C & D = NOR2(NAND2(A,B), NAND2(C,D))
.SUBCKT AND4_X1 A B C D X VDD VSS
*.PININFO A:I B:I C:I D:I X:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 p B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 s2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 q D s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 q C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 X p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 X q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 s3 p VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 X q s3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
