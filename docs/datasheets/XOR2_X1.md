# XOR2_X1

Function: `Y = A ^ B`

Area: 14.5152 um2 (4.32 um x 3.36 um, site yarq8t). Schematic: `cells/XOR2_X1.cdl`; recipe: `cells/XOR2_X1.stick`.

![XOR2_X1 layout](img/XOR2_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 5.641 | 5.589 |
| B | 5.040 | 5.083 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1934 | 62 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 190.1, !A&B: 145.1, A&!B: 120.2, A&B: 102.7

Delay A -> Y (non_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 61.89 / 82.98 | 283.9 / 197.5 | 680.2 / 478.6 | 1783 / 1259 |
| 0.3294 | 151.1 / 156.8 | 373.5 / 312.3 | 770.5 / 593.8 | 1874 / 1375 |
| 2.5074 | 329.4 / 315.3 | 810.5 / 801.5 | 1396 / 1289 | 2565 / 2179 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 338.4 / 255.2; slow_1p08V_125C 510.3 / 385.9; fast_1p32V_m40C 223.5 / 187.4

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y non_unate, B->Y non_unate.
