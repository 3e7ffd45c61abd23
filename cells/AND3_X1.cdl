* AND3_X1: X = A & B & C; NAND3 to nx, then an inverter
.SUBCKT AND3_X1 A B C X VDD VSS
*.PININFO A:I B:I C:I X:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s2 B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 nx C s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 nx A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 nx B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 nx C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 X nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X nx VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
