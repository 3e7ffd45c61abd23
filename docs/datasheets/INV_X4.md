# INV_X4

Function: `Y = !A`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X4.cdl`; recipe: `cells/INV_X4.stick`.

![INV_X4 layout](img/INV_X4.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 11.81 | 11.80 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 149.9, A: 216.1

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 15.53 / 14.61 | 42.78 / 36.57 | 90.69 / 74.70 | 223.3 / 180.1 |
| 0.3294 | 45.62 / 50.08 | 136.3 / 132.6 | 218.0 / 204.9 | 358.3 / 321.9 |
| 2.5074 | 66.21 / 107.9 | 301.2 / 334.1 | 543.4 / 559.8 | 957.9 / 936.0 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 101.2 / 96.18; slow_1p08V_125C 131.9 / 125.6; fast_1p32V_m40C 73.39 / 72.78

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
