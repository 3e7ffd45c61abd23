# INV_X8

Function: `Y = !A`

Area: 16.13 um2 (4.8 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X8.cdl`; recipe: `cells/INV_X8.stick`.

![INV_X8 layout](img/INV_X8.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 23.4 | 23.4 |

Leakage at typ_1p20V_25C (pW): !A: 300, A: 432

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 15.1 / 14.2 | 29 / 25.6 | 53.3 / 44.9 | 120 / 97.7 |
| 0.3294 | 43.4 / 48 | 99.9 / 100 | 158 / 152 | 253 / 236 |
| 2.507 | 61.3 / 103 | 202 / 240 | 364 / 393 | 655 / 662 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 76.1 / 73.9; slow_1p08V_125C 102 / 98.7; fast_1p32V_m40C 53.1 / 54.3

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
