# BUF_X4

Function: `X = A`

Area: 12.9024 um2 (3.84 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X4.cdl`; recipe: `cells/BUF_X4.stick`.

![BUF_X4 layout](img/BUF_X4.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 3.222 | 3.193 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 351.5, A: 204.0

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 58.08 / 67.21 | 91.38 / 100.2 | 140.1 / 141.6 | 272.8 / 248.0 |
| 0.3294 | 166.2 / 172.4 | 205.8 / 211.1 | 254.6 / 254.0 | 386.7 / 360.7 |
| 2.5074 | 413.9 / 388.4 | 485.7 / 455.1 | 555.1 / 519.8 | 689.5 / 636.7 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 157.5 / 164.0; slow_1p08V_125C 214.1 / 223.6; fast_1p32V_m40C 117.9 / 119.6

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
