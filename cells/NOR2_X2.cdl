* NOR2_X2: Y = !(A | B), two series PMOS stacks (internal nodes s1, s2), NMOS two fingers per input
.SUBCKT NOR2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 s1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 s2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
