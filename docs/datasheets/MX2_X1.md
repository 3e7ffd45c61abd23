# MX2_X1

Function: `X = (A0 & !S) | (A1 & S)`

Area: 22.58 um2 (6.72 um x 3.36 um, site yarq8t). Schematic: `cells/MX2_X1.cdl`; recipe: `cells/MX2_X1.stick`.

![MX2_X1 layout](img/MX2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A0 | 9.65 | 9.63 |
| A1 | 9.96 | 9.93 |
| S | 5.51 | 5.46 |

Leakage at typ_1p20V_25C (pW): !A0&!A1&!S: 179, !A0&!A1&S: 170, !A0&A1&!S: 178, !A0&A1&S: 146, A0&!A1&!S: 130, A0&!A1&S: 170, A0&A1&!S: 129, A0&A1&S: 146

Delay A0 -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 62.8 / 65.1 | 170 / 152 | 360 / 304 | 890 / 725 |
| 0.3294 | 163 / 158 | 272 / 249 | 462 / 401 | 992 / 822 |
| 2.507 | 350 / 310 | 507 / 449 | 699 / 606 | 1230 / 1030 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 232 / 211; slow_1p08V_125C 337 / 313; fast_1p32V_m40C 158 / 146

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A0->X positive_unate, A1->X positive_unate, S->X non_unate.
