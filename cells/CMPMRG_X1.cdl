* CMPMRG_X1: G = G1 | (EQ1 & G0), EQ = EQ1 & EQ0
.SUBCKT CMPMRG_X1 G1 EQ1 G0 EQ0 G EQ VDD VSS
*.PININFO G1:I EQ1:I G0:I EQ0:I G:O EQ:O VDD:B VSS:B
* NAND2 to en, inverter to EQ
MN0 s1 EQ1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 en EQ0 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 en EQ1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 en EQ0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 EQ en VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 EQ en VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* AOI21 to gn, inverter to G
MN2 gn G1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 s2 EQ1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 gn G0 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 z EQ1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 z G0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 gn G1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 G gn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 G gn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
