* NAND2_X2: Y = !(A & B), two series stacks (internal nodes s1, s2), PMOS two fingers per input
.SUBCKT NAND2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y B s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 s2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS
