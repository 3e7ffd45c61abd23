# NAND3_X1

Function: `Y = !(A & B & C)`

Area: 9.677 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/NAND3_X1.cdl`; recipe: `cells/NAND3_X1.stick`.

![NAND3_X1 layout](img/NAND3_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.08 | 3.04 |
| B | 3.14 | 3.11 |
| C | 3.25 | 3.25 |

Leakage at typ_1p20V_25C (pW): !A&!B&!C: 57.7, !A&!B&C: 40.8, !A&B&!C: 37.3, !A&B&C: 34.9, A&!B&!C: 41.1, A&!B&C: 35.3, A&B&!C: 37.5, A&B&C: 162

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 29 / 53.7 | 136 / 281 | 327 / 691 | 857 / 1830 |
| 0.3294 | 103 / 123 | 271 / 376 | 462 / 786 | 992 / 1930 |
| 2.507 | 205 / 270 | 708 / 827 | 1180 / 1390 | 1940 / 2580 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 204 / 330; slow_1p08V_125C 280 / 518; fast_1p32V_m40C 152 / 235

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate, C->Y negative_unate.
