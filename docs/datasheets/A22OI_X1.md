# A22OI_X1

Function: `Y = !((A1 & A2) | (B1 & B2))`

Area: 12.9024 um2 (3.84 um x 3.36 um, site yarq8t). Schematic: `cells/A22OI_X1.cdl`; recipe: `cells/A22OI_X1.stick`.

![A22OI_X1 layout](img/A22OI_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 3.062 | 3.059 |
| A2 | 2.919 | 2.884 |
| B1 | 3.240 | 3.239 |
| B2 | 3.058 | 3.027 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.1908 | 61 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A1&!A2&!B1&!B2: 82.24, !A1&!A2&!B1&B2: 78.60, !A1&!A2&B1&!B2: 76.39, !A1&!A2&B1&B2: 144.7, !A1&A2&!B1&!B2: 78.60, !A1&A2&!B1&B2: 74.96, !A1&A2&B1&!B2: 72.75, !A1&A2&B1&B2: 126.4, A1&!A2&!B1&!B2: 76.39, A1&!A2&!B1&B2: 72.75, A1&!A2&B1&!B2: 70.54, A1&!A2&B1&B2: 126.4, A1&A2&!B1&!B2: 90.52, A1&A2&!B1&B2: 88.90, A1&A2&B1&!B2: 88.90, A1&A2&B1&B2: 27.89

Delay A1 -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 57.85 / 43.74 | 278.2 / 201.3 | 674.4 / 482.2 | 1778 / 1263 |
| 0.3294 | 132.2 / 130.6 | 380.7 / 325.6 | 778.1 / 606.2 | 1882 / 1387 |
| 2.5074 | 243.5 / 320.3 | 820.1 / 847.9 | 1404 / 1375 | 2572 / 2270 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 331.9 / 262.9; slow_1p08V_125C 496.8 / 392.9; fast_1p32V_m40C 222.1 / 197.8

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->Y negative_unate, A2->Y negative_unate, B1->Y negative_unate, B2->Y negative_unate.
