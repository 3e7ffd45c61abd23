* TIEHI: HI = 1 through MP0; its gate tn is held low by the diode MN0
.SUBCKT TIEHI HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 tn tn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 HI tn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
