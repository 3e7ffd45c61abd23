# NAND2_X2

Function: `Y = !(A & B)`

Area: 9.677 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/NAND2_X2.cdl`; recipe: `cells/NAND2_X2.stick`.

![NAND2_X2 layout](img/NAND2_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.54 | 6.48 |
| B | 6.18 | 6.18 |

Leakage at typ_1p20V_25C (pW): !A&!B: 82.2, !A&B: 70.5, A&!B: 75, A&B: 216

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 22 / 28.8 | 75.8 / 107 | 171 / 248 | 436 / 638 |
| 0.3294 | 76.2 / 84.6 | 197 / 216 | 306 / 362 | 571 / 753 |
| 2.507 | 136 / 197 | 475 / 560 | 817 / 907 | 1380 / 1500 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 143 / 164; slow_1p08V_125C 185 / 235; fast_1p32V_m40C 108 / 124

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
