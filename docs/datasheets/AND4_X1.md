# AND4_X1

Function: `X = A & B & C & D`

Area: 16.128 um2 (4.8 um x 3.36 um, site yarq8t). Schematic: `cells/AND4_X1.cdl`; recipe: `cells/AND4_X1.stick`.

![AND4_X1 layout](img/AND4_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.087 | 3.028 |
| B | 3.301 | 3.280 |
| C | 3.147 | 3.087 |
| D | 3.187 | 3.161 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.197 | 63 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B&!C&!D: 144.4, !A&!B&!C&D: 138.6, !A&!B&C&!D: 140.8, !A&!B&C&D: 218.7, !A&B&!C&!D: 138.6, !A&B&!C&D: 132.7, !A&B&C&!D: 134.9, !A&B&C&D: 212.8, A&!B&!C&!D: 140.8, A&!B&!C&D: 134.9, A&!B&C&!D: 137.2, A&!B&C&D: 215.1, A&B&!C&!D: 246.0, A&B&!C&D: 240.2, A&B&C&!D: 242.4, A&B&C&D: 291.1

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 88.13 / 55.64 | 309.9 / 142.5 | 706.3 / 294.4 | 1808 / 715.9 |
| 0.3294 | 168.0 / 139.9 | 390.7 / 230.5 | 787.5 / 382.6 | 1890 / 803.6 |
| 2.5074 | 360.1 / 276.9 | 601.6 / 397.5 | 999.8 / 553.0 | 2102 / 976.7 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 358.8 / 197.9; slow_1p08V_125C 546.9 / 295.3; fast_1p32V_m40C 234.9 / 137.1

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate, D->X positive_unate.
