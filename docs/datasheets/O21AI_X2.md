# O21AI_X2

Function: `Y = !((A1 | A2) & B1)`

Area: 12.9024 um2 (3.84 um x 3.36 um, site yarq8t). Schematic: `cells/O21AI_X2.cdl`; recipe: `cells/O21AI_X2.stick`.

![O21AI_X2 layout](img/O21AI_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 6.015 | 5.936 |
| A2 | 5.940 | 5.872 |
| B1 | 6.094 | 6.092 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A1&!A2&!B1: 123.9, !A1&!A2&B1: 140.1, !A1&A2&!B1: 111.6, !A1&A2&B1: 252.7, A1&!A2&!B1: 111.6, A1&!A2&B1: 198.6, A1&A2&!B1: 74.96, A1&A2&B1: 136.0

Delay A1 -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 44.48 / 35.86 | 156.5 / 114.6 | 355.4 / 255.2 | 907.2 / 645.3 |
| 0.3294 | 106.5 / 107.3 | 254.3 / 227.0 | 454.7 / 371.7 | 1007 / 762.4 |
| 2.5074 | 213.6 / 233.7 | 573.1 / 577.7 | 957.8 / 921.3 | 1677 / 1512 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 206.5 / 173.7; slow_1p08V_125C 299.0 / 249.8; fast_1p32V_m40C 143.4 / 130.7

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->Y negative_unate, A2->Y negative_unate, B1->Y negative_unate.
