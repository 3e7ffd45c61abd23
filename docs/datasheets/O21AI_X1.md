# O21AI_X1

Function: `Y = !((A1 | A2) & B1)`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/O21AI_X1.cdl`; recipe: `cells/O21AI_X1.stick`.

![O21AI_X1 layout](img/O21AI_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 2.995 | 2.957 |
| A2 | 3.044 | 3.005 |
| B1 | 3.280 | 3.277 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1914 | 61 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A1&!A2&!B1: 61.93, !A1&!A2&B1: 70.04, !A1&A2&!B1: 55.78, !A1&A2&B1: 126.4, A1&!A2&!B1: 55.78, A1&!A2&B1: 99.29, A1&A2&!B1: 37.48, A1&A2&B1: 67.98

Delay A1 -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 52.64 / 41.73 | 273.5 / 197.5 | 670.3 / 478.0 | 1773 / 1258 |
| 0.3294 | 121.1 / 120.0 | 372.8 / 313.7 | 770.0 / 594.8 | 1874 / 1375 |
| 2.5074 | 250.0 / 271.2 | 816.8 / 798.3 | 1398 / 1289 | 2565 / 2180 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 323.9 / 256.7; slow_1p08V_125C 484.4 / 388.1; fast_1p32V_m40C 217.1 / 188.3

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->Y negative_unate, A2->Y negative_unate, B1->Y negative_unate.
