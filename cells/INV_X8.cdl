* INV_X8: Y = !A, eight fingers
.SUBCKT INV_X8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ENDS
