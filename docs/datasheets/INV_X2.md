# INV_X2

Function: `Y = !A`

Area: 6.4512 um2 (1.92 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X2.cdl`; recipe: `cells/INV_X2.stick`.

![INV_X2 layout](img/INV_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.011 | 6.008 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 74.96, A: 108.1

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 16.29 / 15.37 | 70.02 / 58.13 | 165.5 / 134.1 | 430.5 / 344.8 |
| 0.3294 | 49.75 / 53.92 | 187.7 / 178.3 | 300.3 / 275.9 | 565.4 / 486.4 |
| 2.5074 | 75.97 / 117.4 | 450.7 / 474.2 | 801.8 / 795.6 | 1371 / 1304 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 136.5 / 127.1; slow_1p08V_125C 175.5 / 163.9; fast_1p32V_m40C 102.9 / 99.37

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
