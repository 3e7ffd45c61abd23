# XNOR2_X1

Function: `Y = !(A ^ B)`

Area: 14.52 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/XNOR2_X1.cdl`; recipe: `cells/XNOR2_X1.stick`.

![XNOR2_X1 layout](img/XNOR2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.74 | 5.65 |
| B | 4.93 | 4.97 |

Leakage at typ_1p20V_25C (pW): !A&!B: 111, !A&B: 186, A&!B: 161, A&B: 146

Delay A -> Y (non_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 68.8 / 62.7 | 272 / 221 | 668 / 501 | 1770 / 1280 |
| 0.3294 | 151 / 148 | 371 / 313 | 768 / 595 | 1870 / 1380 |
| 2.507 | 346 / 288 | 814 / 796 | 1400 / 1290 | 2560 / 2180 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 322 / 275; slow_1p08V_125C 482 / 423; fast_1p32V_m40C 216 / 192

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y non_unate, B->Y non_unate.
