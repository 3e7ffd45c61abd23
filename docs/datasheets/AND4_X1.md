# AND4_X1

Function: `X = A & B & C & D`

Area: 16.13 um2 (4.8 um x 3.36 um, site yarq8t). Schematic: `cells/AND4_X1.cdl`; recipe: `cells/AND4_X1.stick`.

![AND4_X1 layout](img/AND4_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.09 | 3.03 |
| B | 3.3 | 3.28 |
| C | 3.15 | 3.09 |
| D | 3.19 | 3.16 |

Leakage at typ_1p20V_25C (pW): !A&!B&!C&!D: 144, !A&!B&!C&D: 139, !A&!B&C&!D: 141, !A&!B&C&D: 219, !A&B&!C&!D: 139, !A&B&!C&D: 133, !A&B&C&!D: 135, !A&B&C&D: 213, A&!B&!C&!D: 141, A&!B&!C&D: 135, A&!B&C&!D: 137, A&!B&C&D: 215, A&B&!C&!D: 246, A&B&!C&D: 240, A&B&C&!D: 242, A&B&C&D: 291

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 88.1 / 55.6 | 310 / 142 | 706 / 294 | 1810 / 716 |
| 0.3294 | 168 / 140 | 391 / 230 | 787 / 383 | 1890 / 804 |
| 2.507 | 360 / 277 | 602 / 398 | 1000 / 553 | 2100 / 977 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 359 / 198; slow_1p08V_125C 547 / 295; fast_1p32V_m40C 235 / 137

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate, D->X positive_unate.
