# INV_X2

Function: `Y = !A`

Area: 6.451 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X2.cdl`; recipe: `cells/INV_X2.stick`.

![INV_X2 layout](img/INV_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.01 | 6.01 |

Leakage at typ_1p20V_25C (pW): !A: 75, A: 108

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 16.3 / 15.4 | 70 / 58.1 | 165 / 134 | 430 / 345 |
| 0.3294 | 49.7 / 53.9 | 188 / 178 | 300 / 276 | 565 / 486 |
| 2.507 | 76 / 117 | 451 / 474 | 802 / 796 | 1370 / 1300 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 137 / 127; slow_1p08V_125C 176 / 164; fast_1p32V_m40C 103 / 99.4

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
