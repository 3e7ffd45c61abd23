# NOR2_X1

Function: `Y = !(A | B)`

Area: 6.451 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/NOR2_X1.cdl`; recipe: `cells/NOR2_X1.stick`.

![NOR2_X1 layout](img/NOR2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.06 | 3.05 |
| B | 3.2 | 3.2 |

Leakage at typ_1p20V_25C (pW): !A&!B: 75, !A&B: 72.3, A&!B: 45.3, A&B: 13.9

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 38.2 / 21.2 | 258 / 106 | 654 / 257 | 1760 / 678 |
| 0.3294 | 91.3 / 85.1 | 357 / 246 | 754 / 399 | 1860 / 820 |
| 2.507 | 179 / 193 | 789 / 693 | 1380 / 1130 | 2550 / 1800 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 308 / 177; slow_1p08V_125C 460 / 244; fast_1p32V_m40C 207 / 140

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
