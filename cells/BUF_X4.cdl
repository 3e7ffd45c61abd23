* BUF_X4: X = A; one-finger input inverter to n1, four-finger output inverter
.SUBCKT BUF_X4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS
