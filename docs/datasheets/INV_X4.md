# INV_X4

Function: `Y = !A`

Area: 9.677 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X4.cdl`; recipe: `cells/INV_X4.stick`.

![INV_X4 layout](img/INV_X4.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 11.8 | 11.8 |

Leakage at typ_1p20V_25C (pW): !A: 150, A: 216

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 15.5 / 14.6 | 42.8 / 36.6 | 90.7 / 74.7 | 223 / 180 |
| 0.3294 | 45.6 / 50.1 | 136 / 133 | 218 / 205 | 358 / 322 |
| 2.507 | 66.2 / 108 | 301 / 334 | 543 / 560 | 958 / 936 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 101 / 96.2; slow_1p08V_125C 132 / 126; fast_1p32V_m40C 73.4 / 72.8

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
