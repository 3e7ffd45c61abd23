# A21OI_X1

Function: `Y = !((A1 & A2) | B1)`

Area: 8.064 um2 (2.4 um x 3.36 um, site yarq8t). Schematic: `cells/A21OI_X1.cdl`; recipe: `cells/A21OI_X1.stick`.

![A21OI_X1 layout](img/A21OI_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 2.929 | 2.896 |
| A2 | 3.024 | 3.021 |
| B1 | 3.119 | 3.120 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1927 | 61 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A1&!A2&!B1: 78.60, !A1&!A2&B1: 90.64, !A1&A2&!B1: 72.75, !A1&A2&B1: 72.33, A1&!A2&!B1: 74.96, A1&!A2&B1: 72.33, A1&A2&!B1: 88.75, A1&A2&B1: 22.16

Delay A1 -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 48.29 / 37.90 | 268.2 / 195.5 | 664.8 / 476.2 | 1768 / 1256 |
| 0.3294 | 115.3 / 112.7 | 369.9 / 310.2 | 766.8 / 591.5 | 1870 / 1372 |
| 2.5074 | 217.0 / 271.0 | 806.3 / 796.8 | 1392 / 1287 | 2561 / 2177 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 320.8 / 253.2; slow_1p08V_125C 479.0 / 382.3; fast_1p32V_m40C 215.3 / 186.0

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->Y negative_unate, A2->Y negative_unate, B1->Y negative_unate.
