* TIELO: LO = 0 through MN0; its gate tp is held high by the diode MP0
.SUBCKT TIELO LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 tp tp VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 LO tp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS
