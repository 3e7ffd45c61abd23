# CMPMRG_X1

Function: `G = G1 | (EQ1 & G0)`

Function: `EQ = EQ1 & EQ0`

Area: 20.97 um2 (6.24 um x 3.36 um, site yarq8t). Schematic: `cells/CMPMRG_X1.cdl`; recipe: `cells/CMPMRG_X1.stick`.

![CMPMRG_X1 layout](img/CMPMRG_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| G1 | 3.25 | 3.22 |
| EQ1 | 5.81 | 5.69 |
| G0 | 3.15 | 3.12 |
| EQ0 | 3.24 | 3.21 |

Leakage at typ_1p20V_25C (pW): !G1&!EQ1&!G0&!EQ0: 277, !G1&!EQ1&!G0&EQ0: 271, !G1&!EQ1&G0&!EQ0: 271, !G1&!EQ1&G0&EQ0: 265, !G1&EQ1&!G0&!EQ0: 269, !G1&EQ1&!G0&EQ0: 299, !G1&EQ1&G0&!EQ0: 242, !G1&EQ1&G0&EQ0: 272, G1&!EQ1&!G0&!EQ0: 248, G1&!EQ1&!G0&EQ0: 242, G1&!EQ1&G0&!EQ0: 229, G1&!EQ1&G0&EQ0: 224, G1&EQ1&!G0&!EQ0: 226, G1&EQ1&!G0&EQ0: 255, G1&EQ1&G0&!EQ0: 176, G1&EQ1&G0&EQ0: 205

Delay G1 -> G (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 44.7 / 62.8 | 152 / 155 | 342 / 307 | 872 / 728 |
| 0.3294 | 129 / 146 | 241 / 246 | 431 / 398 | 962 / 820 |
| 2.507 | 282 / 300 | 442 / 447 | 635 / 605 | 1170 / 1030 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 207 / 210; slow_1p08V_125C 304 / 312; fast_1p32V_m40C 142 / 146

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: G1->G positive_unate, EQ1->G positive_unate, G0->G positive_unate, EQ1->EQ positive_unate, EQ0->EQ positive_unate.
