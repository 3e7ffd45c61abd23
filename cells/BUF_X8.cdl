* BUF_X8: X = A; two-finger input inverter to n1, eight-finger output inverter
.SUBCKT BUF_X8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ENDS
