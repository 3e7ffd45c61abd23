# BUF_X8

Function: `X = A`

Area: 20.97 um2 (6.24 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X8.cdl`; recipe: `cells/BUF_X8.stick`.

![BUF_X8 layout](img/BUF_X8.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.03 | 5.99 |

Leakage at typ_1p20V_25C (pW): !A: 703, A: 408

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 54.1 / 62.5 | 72.6 / 81.5 | 98.1 / 105 | 165 / 160 |
| 0.3294 | 159 / 165 | 183 / 188 | 210 / 213 | 276 / 269 |
| 2.507 | 398 / 372 | 439 / 409 | 486 / 453 | 567 / 528 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 138 / 144; slow_1p08V_125C 184 / 193; fast_1p32V_m40C 104 / 106

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
