# XNOR2_X2

Function: `Y = !(A ^ B)`

Area: 24.19 um2 (7.2 um x 3.36 um, site yarq8t). Schematic: `cells/XNOR2_X2.cdl`; recipe: `cells/XNOR2_X2.stick`.

![XNOR2_X2 layout](img/XNOR2_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.72 | 5.62 |
| B | 4.91 | 4.93 |

Leakage at typ_1p20V_25C (pW): !A&!B: 265, !A&B: 381, A&!B: 356, A&B: 299

Delay A -> Y (non_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 127 / 130 | 184 / 179 | 279 / 256 | 544 / 467 |
| 0.3294 | 214 / 219 | 270 / 268 | 366 / 345 | 631 / 556 |
| 2.507 | 434 / 420 | 491 / 475 | 586 / 552 | 851 / 763 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 235 / 234; slow_1p08V_125C 351 / 350; fast_1p32V_m40C 161 / 161

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y non_unate, B->Y non_unate.
