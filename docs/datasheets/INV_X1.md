# INV_X1

Function: `Y = !A`

Area: 4.838 um2 (1.44 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X1.cdl`; recipe: `cells/INV_X1.stick`.

![INV_X1 layout](img/INV_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.14 | 3.14 |

Leakage at typ_1p20V_25C (pW): !A: 37.5, A: 54

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 19.2 / 17.8 | 125 / 102 | 316 / 254 | 846 / 675 |
| 0.3294 | 63.5 / 66.8 | 259 / 241 | 451 / 395 | 980 / 816 |
| 2.507 | 109 / 150 | 674 / 680 | 1160 / 1120 | 1920 / 1790 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 192 / 173; slow_1p08V_125C 262 / 238; fast_1p32V_m40C 145 / 137

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
