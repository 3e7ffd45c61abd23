# CMPENC_X1

Function: `G = !A & B`

Function: `EQ = !(A ^ B)`

Area: 24.19 um2 (7.2 um x 3.36 um, site yarq8t). Schematic: `cells/CMPENC_X1.cdl`; recipe: `cells/CMPENC_X1.stick`.

![CMPENC_X1 layout](img/CMPENC_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 8.14 | 8.06 |
| B | 9.07 | 9.09 |

Leakage at typ_1p20V_25C (pW): !A&!B: 218, !A&B: 315, A&!B: 236, A&B: 272

Delay A -> G (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 32.8 / 19.1 | 254 / 103 | 650 / 255 | 1750 / 676 |
| 0.3294 | 89.9 / 71.6 | 367 / 243 | 763 / 397 | 1870 / 818 |
| 2.507 | 190 / 140 | 865 / 677 | 1520 / 1120 | 2680 / 1790 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 309 / 174; slow_1p08V_125C 454 / 240; fast_1p32V_m40C 214 / 138

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->G negative_unate, B->G positive_unate, A->EQ non_unate, B->EQ non_unate.
