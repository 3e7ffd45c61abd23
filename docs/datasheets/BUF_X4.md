# BUF_X4

Function: `X = A`

Area: 12.9 um2 (3.84 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X4.cdl`; recipe: `cells/BUF_X4.stick`.

![BUF_X4 layout](img/BUF_X4.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.22 | 3.19 |

Leakage at typ_1p20V_25C (pW): !A: 352, A: 204

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 58.1 / 67.2 | 91.4 / 100 | 140 / 142 | 273 / 248 |
| 0.3294 | 166 / 172 | 206 / 211 | 255 / 254 | 387 / 361 |
| 2.507 | 414 / 388 | 486 / 455 | 555 / 520 | 690 / 637 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 158 / 164; slow_1p08V_125C 214 / 224; fast_1p32V_m40C 118 / 120

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
