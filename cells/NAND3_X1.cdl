* NAND3_X1: Y = !(A & B & C); NMOS stack VSS-A-B-C-Y
.SUBCKT NAND3_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s2 B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y C s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
