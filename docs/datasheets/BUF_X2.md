# BUF_X2

Function: `X = A`

Area: 9.677 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X2.cdl`; recipe: `cells/BUF_X2.stick`.

![BUF_X2 layout](img/BUF_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.22 | 3.19 |

Leakage at typ_1p20V_25C (pW): !A: 195, A: 129

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 45 / 50.6 | 101 / 99.9 | 197 / 176 | 462 / 387 |
| 0.3294 | 135 / 137 | 198 / 194 | 293 / 271 | 558 / 482 |
| 2.507 | 319 / 287 | 426 / 385 | 527 / 474 | 791 / 687 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 160 / 158; slow_1p08V_125C 226 / 224; fast_1p32V_m40C 114 / 112

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
