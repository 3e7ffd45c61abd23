# A21OI_X2

Function: `Y = !((A1 & A2) | B1)`

Area: 12.9024 um2 (3.84 um x 3.36 um, site yarq8t). Schematic: `cells/A21OI_X2.cdl`; recipe: `cells/A21OI_X2.stick`.

![A21OI_X2 layout](img/A21OI_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 5.768 | 5.767 |
| A2 | 6.204 | 6.140 |
| B1 | 6.087 | 6.085 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A1&!A2&!B1: 157.2, !A1&!A2&B1: 181.3, !A1&A2&!B1: 149.9, !A1&A2&B1: 144.7, A1&!A2&!B1: 145.5, A1&!A2&B1: 144.7, A1&A2&!B1: 177.5, A1&A2&B1: 44.31

Delay A1 -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 37.98 / 30.69 | 149.2 / 111.4 | 347.5 / 252.3 | 898.8 / 642.8 |
| 0.3294 | 91.49 / 101.3 | 247.7 / 232.7 | 448.5 / 376.6 | 1001 / 766.8 |
| 2.5074 | 145.0 / 242.9 | 544.7 / 593.8 | 941.3 / 963.5 | 1667 / 1598 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 200.6 / 173.0; slow_1p08V_125C 290.4 / 242.9; fast_1p32V_m40C 139.3 / 136.2

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->Y negative_unate, A2->Y negative_unate, B1->Y negative_unate.
