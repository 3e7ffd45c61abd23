* Yarq standard cells: hand-written schematics (cells/*.cdl), concatenated by views/cdl.py.

* A21OI_X1: Y = !((A1 & A2) | B1)
.SUBCKT A21OI_X1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 z A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 z A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 s1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A2 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

* A21OI_X2: Y = !((A1 & A2) | B1), two fingers: NMOS A1-A2 series stacks (s1, s2), PMOS parallel pairs
.SUBCKT A21OI_X2 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 z A1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP1 z A2 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP2 Y B1 z VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN0 s1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A1 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 s2 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y A1 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y B1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS

* A21O_X1: X = (A1 & A2) | B1; n = AOI21, X = !n
.SUBCKT A21O_X1 A1 A2 B1 X VDD VSS
*.PININFO A1:I A2:I B1:I X:O VDD:B VSS:B
MP0 z A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 z A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 n B1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 s1 A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n A2 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 n B1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 X n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 X n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

* A221OI_X1: Y = !((A1 & A2) | (B1 & B2) | C1)
.SUBCKT A221OI_X1 A1 A2 B1 B2 C1 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I C1:I Y:O VDD:B VSS:B
MP0 za A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 za A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 zb B1 za VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 zb B2 za VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y C1 zb VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 s1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A1 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 s2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B1 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y C1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

* A22OI_X1: Y = !((A1 & A2) | (B1 & B2))
.SUBCKT A22OI_X1 A1 A2 B1 B2 Y VDD VSS
*.PININFO A1:I A2:I B1:I B2:I Y:O VDD:B VSS:B
MP0 z A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 z A2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y B2 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 s1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y A1 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 s2 B2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B1 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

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

* AND4_X1: X = A & B & C & D = NOR2(NAND2(A,B), NAND2(C,D))
.SUBCKT AND4_X1 A B C D X VDD VSS
*.PININFO A:I B:I C:I D:I X:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 p B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 s2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 q D s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 q C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN4 X p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 X q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 s3 p VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 X q s3 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* AND5_X1: X = NOR2(NAND3(A,B,C), NAND2(D,E))
.SUBCKT AND5_X1 A B C D E X VDD VSS
*.PININFO A:I B:I C:I D:I E:I X:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s2 B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 p C s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 p C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN3 s3 D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 q E s3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 q E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 X p VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN6 X q VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 s4 p VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 X q s4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* AND8_X1: X = AND2(NOR2(NAND2(A,B), NAND2(C,D)), NOR2(NAND2(E,F), NAND2(G,H))); 30 transistors
.SUBCKT AND8_X1 A B C D E F G H X VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I X:O VDD:B VSS:B
* p1 = NAND2(A,B)
MN0 t1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 p1 B t1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p2 = NAND2(C,D)
MN2 t2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 p2 D t2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 p2 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p3 = NAND2(E,F)
MN4 t3 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 p3 F t3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 p3 E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 p3 F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p4 = NAND2(G,H)
MN6 t4 G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 p4 H t4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 p4 G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP7 p4 H VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* r1 = NOR2(p1,p2), r2 = NOR2(p3,p4)
MN8 r1 p1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 r1 p2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP8 u1 p1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP9 r1 p2 u1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN10 r2 p3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 r2 p4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 u2 p3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP11 r2 p4 u2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* X = AND2(r1, r2): NAND2 to nx, inverter
MN12 t5 r1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 nx r2 t5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP12 nx r1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP13 nx r2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN14 X nx VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP14 X nx VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* BUF_X1: X = A; input inverter to n1 (0.55/0.84 um), output inverter (0.74/1.12 um)
.SUBCKT BUF_X1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* BUF_X2: X = A; input inverter to n1, two-finger output inverter
.SUBCKT BUF_X2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS

* BUF_X4: X = A; one-finger input inverter to n1, four-finger output inverter
.SUBCKT BUF_X4 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS

* BUF_X8: X = A; two-finger input inverter to n1, eight-finger output inverter
.SUBCKT BUF_X8 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 n1 A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN1 X n1 VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP1 X n1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ENDS

* CMPENCN_X1: GN = !(!A & B), EQN = A ^ B
.SUBCKT CMPENCN_X1 A B GN EQN VDD VSS
*.PININFO A:I B:I GN:O EQN:O VDD:B VSS:B
* An = !A
MN0 An A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 An A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* GN = NAND2(An, B)
MN1 s1 An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 GN B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 GN An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 GN B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* EQN = OAI21(An, B, GN) = !((An | B) & GN)
MN3 y An VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 EQN GN y VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 s2 An VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 EQN B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 EQN GN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* CMPENC_X1: G = !A & B, EQ = !(A ^ B)
.SUBCKT CMPENC_X1 A B G EQ VDD VSS
*.PININFO A:I B:I G:O EQ:O VDD:B VSS:B
* Bn = !B
MN0 Bn B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Bn B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* G = NOR2(A, Bn)
MN1 G A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 G Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP1 s1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 G Bn s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* EQ = AOI21(A, Bn, G) = !(A & Bn | G)
MN3 s2 Bn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 EQ A s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 EQ G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP3 z A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 z Bn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 EQ G z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* CMPMRGN_X1: GN = !(G1 | (EQ1 & G0)), EQN = !(EQ1 & EQ0)
.SUBCKT CMPMRGN_X1 G1 EQ1 G0 EQ0 GN EQN VDD VSS
*.PININFO G1:I EQ1:I G0:I EQ0:I GN:O EQN:O VDD:B VSS:B
* NAND2 for EQN
MN0 s1 EQ1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 EQN EQ0 s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 EQN EQ1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 EQN EQ0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* AOI21 for GN
MN2 GN G1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 s2 EQ1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 GN G0 s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 z EQ1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 z G0 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 GN G1 z VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* CMPMRGP_X1: G = !(GN1 & (EQN1 | GN0)), EQ = !(EQN1 | EQN0)
.SUBCKT CMPMRGP_X1 GN1 EQN1 GN0 EQN0 G EQ VDD VSS
*.PININFO GN1:I EQN1:I GN0:I EQN0:I G:O EQ:O VDD:B VSS:B
* NOR2 for EQ
MP0 s1 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 EQ EQN0 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 EQ EQN1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 EQ EQN0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
* OAI21 for G
MP2 G GN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 s2 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 G GN0 s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 z EQN1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 z GN0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 G GN1 z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

* CMPMRGP_X2: G = !(GN1 & (EQN1 | GN0)), EQ = !(EQN1 | EQN0) with EQ at twice the drive
.SUBCKT CMPMRGP_X2 GN1 EQN1 GN0 EQN0 G EQ VDD VSS
*.PININFO GN1:I EQN1:I GN0:I EQN0:I G:O EQ:O VDD:B VSS:B
* NOR2 for EQ, two fingers
MP0 s1 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 EQ EQN0 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 s4 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 EQ EQN0 s4 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 EQ EQN1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN1 EQ EQN0 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
* OAI21 for G
MP4 G GN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 s2 EQN1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP6 G GN0 s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 z EQN1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 z GN0 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 G GN1 z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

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

* FILL1: rails only, no devices
.SUBCKT FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* FILL2: rails only, no devices
.SUBCKT FILL2 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* FILL4: rails only, no devices
.SUBCKT FILL4 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* INV_X1: Y = !A (hand-written schematic; LVS compares the layout to it)
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* INV_X2: Y = !A, two fingers (total widths as drawn)
.SUBCKT INV_X2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS

* INV_X4: Y = !A, four fingers
.SUBCKT INV_X4 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=2.96u l=0.13u ng=4 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=4.48u l=0.13u ng=4 m=1
.ENDS

* INV_X8: Y = !A, eight fingers
.SUBCKT INV_X8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=5.92u l=0.13u ng=8 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=8.96u l=0.13u ng=8 m=1
.ENDS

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

* NAND2_X1: Y = !(A & B)
.SUBCKT NAND2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* NAND2_X2: Y = !(A & B), two series stacks (internal nodes s1, s2), PMOS two fingers per input
.SUBCKT NAND2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y B s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 s2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS

* NAND3_X1: Y = !(A & B & C); NMOS stack VSS-A-B-C-Y
.SUBCKT NAND3_X1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 s2 B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y C s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* NAND8_X1: Y = NAND2(NOR2(NAND2(A,B), NAND2(C,D)), NOR2(NAND2(E,F), NAND2(G,H))); 28 transistors
.SUBCKT NAND8_X1 A B C D E F G H Y VDD VSS
*.PININFO A:I B:I C:I D:I E:I F:I G:I H:I Y:O VDD:B VSS:B
* p1 = NAND2(A,B)
MN0 t1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 p1 B t1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 p1 B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p2 = NAND2(C,D)
MN2 t2 C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 p2 D t2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 p2 C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 p2 D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p3 = NAND2(E,F)
MN4 t3 E VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN5 p3 F t3 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP4 p3 E VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP5 p3 F VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* p4 = NAND2(G,H)
MN6 t4 G VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN7 p4 H t4 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP6 p4 G VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP7 p4 H VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* r1 = NOR2(p1,p2), r2 = NOR2(p3,p4)
MN8 r1 p1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN9 r1 p2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP8 u1 p1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP9 r1 p2 u1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN10 r2 p3 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN11 r2 p4 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP10 u2 p3 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP11 r2 p4 u2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
* Y = NAND2(r1, r2)
MN12 t5 r1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN13 Y r2 t5 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP12 Y r1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP13 Y r2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* NOR2_X1: Y = !(A | B)
.SUBCKT NOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 s1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y B s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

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

* O21AI_X1: Y = !((A1 | A2) & B1)
.SUBCKT O21AI_X1 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 s1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y A2 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 Y B1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 z A1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 z A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN2 Y B1 z VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

* O21AI_X2: Y = !((A1 | A2) & B1), two fingers: PMOS A1-A2 series stacks (s1, s2), NMOS parallel pairs
.SUBCKT O21AI_X2 A1 A2 B1 Y VDD VSS
*.PININFO A1:I A2:I B1:I Y:O VDD:B VSS:B
MP0 s1 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 Y A2 s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP2 s2 A1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y A2 s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y B1 VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
MN0 z A1 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN1 z A2 VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MN2 Y B1 z VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
.ENDS

* TAP: well and substrate ties only, no devices
.SUBCKT TAP VDD VSS
*.PININFO VDD:B VSS:B
.ENDS

* TIEHI: HI = 1 through MP0; its gate tn is held low by the diode MN0
.SUBCKT TIEHI HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 tn tn VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 HI tn VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* TIELO: LO = 0 through MN0; its gate tp is held high by the diode MP0
.SUBCKT TIELO LO VDD VSS
*.PININFO LO:O VDD:B VSS:B
MP0 tp tp VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN0 LO tp VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ENDS

* XNOR2_X1: Y = !(A ^ B); n = NAND2(A,B), Y = OAI21(A, B, n) = !((A | B) & n)
.SUBCKT XNOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 n B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y n m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 s2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 Y B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS

* XNOR2_X2: y1 = XNOR2 (NAND2 + OAI21, as XNOR2_X1); yb = !y1; Y = !yb with two fingers
.SUBCKT XNOR2_X2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 s1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n B s1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 n A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 n B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 m A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 m B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 y1 n m VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 s2 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 y1 B s2 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 y1 n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN5 yb y1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP5 yb y1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN6 Y yb VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2 m=1
MP6 Y yb VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2 m=1
.ENDS

* XOR2_X1: Y = A ^ B; n = NOR2(A,B), Y = AOI21(A, B, n) = !((A & B) | n)
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 n A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN1 n B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP0 s1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP1 n B s1 VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MN2 s2 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN3 Y B s2 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MN4 Y n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
MP2 m A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP3 m B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MP4 Y n m VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ENDS
