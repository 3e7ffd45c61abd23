# BUF_X8

Function: `X = A`

Area: 20.9664 um2 (6.24 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X8.cdl`; recipe: `cells/BUF_X8.stick`.

![BUF_X8 layout](img/BUF_X8.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 6.034 | 5.986 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 703.1, A: 407.9

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 54.10 / 62.53 | 72.64 / 81.49 | 98.11 / 104.7 | 165.1 / 159.5 |
| 0.3294 | 159.2 / 165.0 | 183.0 / 188.0 | 209.7 / 213.4 | 276.1 / 269.2 |
| 2.5074 | 397.6 / 371.8 | 438.6 / 409.4 | 486.2 / 453.5 | 567.0 / 528.0 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 137.8 / 144.3; slow_1p08V_125C 183.5 / 192.6; fast_1p32V_m40C 104.0 / 105.7

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
