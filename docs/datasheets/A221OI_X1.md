# A221OI_X1

Function: `Y = !((A1 & A2) | (B1 & B2) | C1)`

Area: 12.9024 um2 (3.84 um x 3.36 um, site yarq8t). Schematic: `cells/A221OI_X1.cdl`; recipe: `cells/A221OI_X1.stick`.

![A221OI_X1 layout](img/A221OI_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 2.989 | 2.984 |
| A2 | 2.914 | 2.879 |
| B1 | 3.220 | 3.216 |
| B2 | 3.072 | 3.037 |
| C1 | 3.122 | 3.123 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1243 | 40 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW), 32 input states: mean 88.06, min 14.01 (A1&A2&B1&B2&C1), max 127.2 (!A1&!A2&!B1&!B2&C1); every state in the Liberty.

Delay A1 -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 92.54 / 44.67 | 427.5 / 207.9 | 1030 / 490.4 | 2707 / 1273 |
| 0.3294 | 167.0 / 139.2 | 513.7 / 332.0 | 1118 / 614.3 | 2796 / 1396 |
| 2.5074 | 279.9 / 347.8 | 897.7 / 864.1 | 1617 / 1386 | 3309 / 2279 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 475.8 / 269.4; slow_1p08V_125C 730.2 / 403.9; fast_1p32V_m40C 306.7 / 202.4

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->Y negative_unate, A2->Y negative_unate, B1->Y negative_unate, B2->Y negative_unate, C1->Y negative_unate.
