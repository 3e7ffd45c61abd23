# XOR2_X1

Function: `Y = A ^ B`

Area: 14.52 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/XOR2_X1.cdl`; recipe: `cells/XOR2_X1.stick`.

![XOR2_X1 layout](img/XOR2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.64 | 5.59 |
| B | 5.04 | 5.08 |

Leakage at typ_1p20V_25C (pW): !A&!B: 190, !A&B: 145, A&!B: 120, A&B: 103

Delay A -> Y (non_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 61.9 / 83 | 284 / 197 | 680 / 479 | 1780 / 1260 |
| 0.3294 | 151 / 157 | 374 / 312 | 771 / 594 | 1870 / 1370 |
| 2.507 | 329 / 315 | 811 / 801 | 1400 / 1290 | 2560 / 2180 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 338 / 255; slow_1p08V_125C 510 / 386; fast_1p32V_m40C 224 / 187

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y non_unate, B->Y non_unate.
