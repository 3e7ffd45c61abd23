# NAND2_X1

Function: `Y = !(A & B)`

Area: 6.451 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/NAND2_X1.cdl`; recipe: `cells/NAND2_X1.stick`.

![NAND2_X1 layout](img/NAND2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.09 | 3.06 |
| B | 3.21 | 3.21 |

Leakage at typ_1p20V_25C (pW): !A&!B: 41.1, !A&B: 35.3, A&!B: 37.5, A&B: 108

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 23.8 / 31.3 | 130 / 187 | 321 / 468 | 851 / 1250 |
| 0.3294 | 83.3 / 92.3 | 265 / 301 | 456 / 583 | 986 / 1360 |
| 2.507 | 155 / 218 | 688 / 777 | 1170 / 1270 | 1930 / 2170 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 197 / 244; slow_1p08V_125C 270 / 368; fast_1p32V_m40C 148 / 180

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
