# INV_X1

Function: `Y = !A`

Area: 4.8384 um2 (1.44 um x 3.36 um, site yarq8t). Schematic: `cells/INV_X1.cdl`; recipe: `cells/INV_X1.stick`.

![INV_X1 layout](img/INV_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.143 | 3.143 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| Y | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 37.48, A: 54.03

Delay A -> Y (negative_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 19.19 / 17.77 | 125.4 / 102.2 | 315.9 / 253.7 | 845.4 / 674.9 |
| 0.3294 | 63.53 / 66.83 | 259.4 / 241.3 | 450.8 / 395.5 | 980.5 / 816.4 |
| 2.5074 | 109.2 / 150.2 | 673.6 / 679.5 | 1162 / 1119 | 1924 / 1791 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 192.4 / 172.8; slow_1p08V_125C 262.5 / 237.7; fast_1p32V_m40C 145.0 / 137.0

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->Y negative_unate.
