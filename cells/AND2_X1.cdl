* AND2_X1: X = A & B; NAND2 to nx, then an inverter
.SUBCKT AND2_X1 A B X VDD VSS
*.PININFO A:I B:I X:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 nx B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 nx A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 nx B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 X nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 X nx VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
