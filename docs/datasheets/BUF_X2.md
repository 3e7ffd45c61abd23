# BUF_X2

Function: `X = A`

Area: 9.6768 um2 (2.88 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X2.cdl`; recipe: `cells/BUF_X2.stick`.

![BUF_X2 layout](img/BUF_X2.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.222 | 3.196 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 194.5, A: 129.0

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 45.04 / 50.57 | 101.4 / 99.88 | 196.9 / 176.2 | 461.9 / 387.0 |
| 0.3294 | 135.4 / 137.2 | 197.7 / 194.3 | 293.0 / 271.4 | 558.0 / 481.9 |
| 2.5074 | 318.6 / 286.4 | 425.8 / 385.4 | 526.8 / 474.3 | 791.0 / 687.0 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 160.2 / 158.1; slow_1p08V_125C 226.2 / 224.4; fast_1p32V_m40C 114.2 / 111.6

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
