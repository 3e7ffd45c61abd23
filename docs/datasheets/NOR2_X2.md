# NOR2_X2

Function: `Y = !(A | B)`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/NOR2_X2.cdl`; recipe: `cells/NOR2_X2.stick`.

![NOR2_X2 layout](img/NOR2_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.475 | 6.474 |
| B | 6.160 | 6.158 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A&!B: 149.9, !A&B: 144.7, A&!B: 90.52, A&B: 27.89

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 34.24 / 19.57 | 145.3 / 62.61 | 343.7 / 138.5 | 895.5 / 349.2 |
| 0.3294 | 81.68 / 77.93 | 241.4 / 186.3 | 442.6 / 280.7 | 995.2 / 490.9 |
| 2.5074 | 154.4 / 173.8 | 545.3 / 495.9 | 938.7 / 808.8 | 1663 / 1312 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 194.5 / 132.6; slow_1p08V_125C 280.8 / 171.6; fast_1p32V_m40C 135.7 / 104.1

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate, B->Y negative_unate.
