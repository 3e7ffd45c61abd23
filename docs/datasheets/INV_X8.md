# INV_X8

Function: `Y = !A`

Area: 16.128 um2 (4.8 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X8.cdl`; recipe: `cells/INV_X8.stick`.

![INV_X8 layout](img/INV_X8.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 23.38 | 23.35 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 299.8, A: 432.3

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 15.06 / 14.19 | 29.03 / 25.61 | 53.29 / 44.87 | 119.7 / 97.72 |
| 0.3294 | 43.42 / 48.02 | 99.91 / 100.0 | 158.3 / 152.2 | 253.3 / 236.0 |
| 2.5074 | 61.26 / 103.0 | 202.3 / 239.8 | 364.4 / 393.3 | 654.7 / 662.4 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 76.06 / 73.87; slow_1p08V_125C 102.4 / 98.67; fast_1p32V_m40C 53.09 / 54.32

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
