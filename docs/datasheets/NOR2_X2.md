# NOR2_X2

Function: `Y = !(A | B)`

Area: 9.677 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/NOR2_X2.cdl`; recipe: `cells/NOR2_X2.stick`.

![NOR2_X2 layout](img/NOR2_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.47 | 6.47 |
| B | 6.16 | 6.16 |

Leakage at typ_1p20V_25C (pW): !A&!B: 150, !A&B: 145, A&!B: 90.5, A&B: 27.9

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 34.2 / 19.6 | 145 / 62.6 | 344 / 139 | 895 / 349 |
| 0.3294 | 81.7 / 77.9 | 241 / 186 | 443 / 281 | 995 / 491 |
| 2.507 | 154 / 174 | 545 / 496 | 939 / 809 | 1660 / 1310 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 194 / 133; slow_1p08V_125C 281 / 172; fast_1p32V_m40C 136 / 104

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
