* MX2_X1: X = S ? A1 : A0. SN = !S; transmission gates A0->m (on when S=0) and A1->m (on when S=1);
* mb = !m; X = !mb.
.SUBCKT MX2_X1 A0 A1 S X VDD VSS
*.PININFO A0:I A1:I S:I X:O VDD:B VSS:B
MN0 SN S VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 SN S VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 A0 SN m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 A0 S m VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 m S A1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 m SN A1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 mb m VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 mb m VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 X mb VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 X mb VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
