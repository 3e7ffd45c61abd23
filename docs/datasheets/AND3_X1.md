# AND3_X1

Function: `X = A & B & C`

Area: 11.2896 um2 (3.36 um x 3.36 um, site yarq8t). Schematic: `cells/AND3_X1.cdl`; recipe: `cells/AND3_X1.stick`.

![AND3_X1 layout](img/AND3_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.044 | 2.976 |
| B | 3.037 | 2.980 |
| C | 3.145 | 3.121 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B&!C: 136.2, !A&!B&C: 119.3, !A&B&!C: 115.8, !A&B&C: 113.4, A&!B&!C: 119.6, A&!B&C: 113.8, A&B&!C: 116.0, A&B&C: 199.6

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 96.75 / 59.63 | 213.0 / 149.3 | 404.0 / 301.5 | 933.4 / 722.6 |
| 0.3294 | 176.0 / 153.3 | 296.1 / 247.9 | 487.3 / 400.1 | 1017 / 821.4 |
| 2.5074 | 383.4 / 311.7 | 548.5 / 445.9 | 744.5 / 601.8 | 1276 / 1025 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 259.7 / 209.0; slow_1p08V_125C 393.0 / 307.7; fast_1p32V_m40C 177.0 / 146.2

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate, B->X positive_unate, C->X positive_unate.
