# CMPMRGN_X1

Function: `GN = !(G1 | (EQ1 & G0))`

Function: `EQN = !(EQ1 & EQ0)`

Area: 14.5152 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/CMPMRGN_X1.cdl`; recipe: `cells/CMPMRGN_X1.stick`.

![CMPMRGN_X1 layout](img/CMPMRGN_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| G1 | 3.258 | 3.259 |
| EQ1 | 6.082 | 6.017 |
| G0 | 3.109 | 3.107 |
| EQ0 | 3.220 | 3.220 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| GN | 0.1918 | 61 |
| EQN | 0.2734 | 87 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !G1&!EQ1&!G0&!EQ0: 119.7, !G1&!EQ1&!G0&EQ0: 113.9, !G1&!EQ1&G0&!EQ0: 113.9, !G1&!EQ1&G0&EQ0: 108.0, !G1&EQ1&!G0&!EQ0: 112.4, !G1&EQ1&!G0&EQ0: 183.0, !G1&EQ1&G0&!EQ0: 126.2, !G1&EQ1&G0&EQ0: 196.8, G1&!EQ1&!G0&!EQ0: 131.8, G1&!EQ1&!G0&EQ0: 125.9, G1&!EQ1&G0&!EQ0: 113.5, G1&!EQ1&G0&EQ0: 107.6, G1&EQ1&!G0&!EQ0: 109.8, G1&EQ1&!G0&EQ0: 180.4, G1&EQ1&G0&!EQ0: 59.64, G1&EQ1&G0&EQ0: 130.2

Delay G1 -> GN (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 43.82 / 21.06 | 265.0 / 105.3 | 661.5 / 256.9 | 1764 / 678.5 |
| 0.3294 | 116.9 / 80.60 | 378.6 / 245.2 | 775.1 / 398.8 | 1878 / 820.2 |
| 2.5074 | 254.8 / 172.9 | 890.4 / 687.7 | 1531 / 1126 | 2692 / 1795 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 320.8 / 176.1; slow_1p08V_125C 471.9 / 243.2; fast_1p32V_m40C 221.1 / 139.5

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: G1->GN negative_unate, EQ1->GN negative_unate, G0->GN negative_unate, EQ1->EQN negative_unate, EQ0->EQN negative_unate.
