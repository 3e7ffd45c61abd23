# CMPMRGN_X1

Function: `GN = !(G1 | (EQ1 & G0))`

Function: `EQN = !(EQ1 & EQ0)`

Area: 14.52 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/CMPMRGN_X1.cdl`; recipe: `cells/CMPMRGN_X1.stick`.

![CMPMRGN_X1 layout](img/CMPMRGN_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| G1 | 3.26 | 3.26 |
| EQ1 | 5.87 | 5.79 |
| G0 | 3.11 | 3.11 |
| EQ0 | 3.22 | 3.22 |

Leakage at typ_1p20V_25C (pW): !G1&!EQ1&!G0&!EQ0: 120, !G1&!EQ1&!G0&EQ0: 114, !G1&!EQ1&G0&!EQ0: 114, !G1&!EQ1&G0&EQ0: 108, !G1&EQ1&!G0&!EQ0: 112, !G1&EQ1&!G0&EQ0: 183, !G1&EQ1&G0&!EQ0: 126, !G1&EQ1&G0&EQ0: 197, G1&!EQ1&!G0&!EQ0: 132, G1&!EQ1&!G0&EQ0: 126, G1&!EQ1&G0&!EQ0: 113, G1&!EQ1&G0&EQ0: 108, G1&EQ1&!G0&!EQ0: 110, G1&EQ1&!G0&EQ0: 180, G1&EQ1&G0&!EQ0: 59.6, G1&EQ1&G0&EQ0: 130

Delay G1 -> GN (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 29.9 / 20.8 | 192 / 105 | 483 / 256 | 1290 / 678 |
| 0.3294 | 90.2 / 79.9 | 315 / 245 | 606 / 398 | 1420 / 820 |
| 2.507 | 183 / 173 | 784 / 687 | 1350 / 1120 | 2290 / 1790 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 253 / 176; slow_1p08V_125C 362 / 243; fast_1p32V_m40C 180 / 139

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: G1->GN negative_unate, EQ1->GN negative_unate, G0->GN negative_unate, EQ1->EQN negative_unate, EQ0->EQN negative_unate.
