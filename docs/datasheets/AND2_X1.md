# AND2_X1

Function: `X = A & B`

Area: 9.677 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/AND2_X1.cdl`; recipe: `cells/AND2_X1.stick`.

![AND2_X1 layout](img/AND2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.16 | 3.1 |
| B | 3.18 | 3.15 |

Leakage at typ_1p20V_25C (pW): !A&!B: 120, !A&B: 114, A&!B: 116, A&B: 146

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 61.1 / 48.8 | 171 / 136 | 361 / 288 | 891 / 709 |
| 0.3294 | 140 / 130 | 254 / 224 | 445 / 376 | 974 / 797 |
| 2.507 | 321 / 256 | 478 / 389 | 673 / 544 | 1200 / 968 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 221 / 191; slow_1p08V_125C 327 / 285; fast_1p32V_m40C 150 / 133

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate.
