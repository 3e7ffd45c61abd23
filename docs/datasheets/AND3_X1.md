# AND3_X1

Function: `X = A & B & C`

Area: 11.29 um2 (3.36 um x 3.36 um, site yarq8t). Schematic: `cells/AND3_X1.cdl`; recipe: `cells/AND3_X1.stick`.

![AND3_X1 layout](img/AND3_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.04 | 2.98 |
| B | 3.04 | 2.98 |
| C | 3.14 | 3.12 |

Leakage at typ_1p20V_25C (pW): !A&!B&!C: 136, !A&!B&C: 119, !A&B&!C: 116, !A&B&C: 113, A&!B&!C: 120, A&!B&C: 114, A&B&!C: 116, A&B&C: 200

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 96.7 / 59.6 | 213 / 149 | 404 / 301 | 934 / 723 |
| 0.3294 | 176 / 153 | 296 / 248 | 487 / 400 | 1020 / 822 |
| 2.507 | 383 / 312 | 548 / 446 | 744 / 602 | 1280 / 1030 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 260 / 209; slow_1p08V_125C 393 / 308; fast_1p32V_m40C 177 / 146

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate.
