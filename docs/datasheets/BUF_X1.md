# BUF_X1

Function: `X = A`

Area: 8.064 um2 (2.4 um x 3.36 um, site yarq8t). Schematic: `cells/BUF_X1.cdl`; recipe: `cells/BUF_X1.stick`.

![BUF_X1 layout](img/BUF_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A | 2.462 | 2.437 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A: 104.9, A: 80.45

Delay A -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 42.95 / 46.21 | 150.2 / 133.8 | 340.5 / 285.4 | 870.7 / 706.7 |
| 0.3294 | 126.6 / 124.1 | 237.5 / 218.1 | 427.9 / 369.8 | 957.8 / 790.6 |
| 2.5074 | 293.1 / 244.9 | 446.9 / 383.2 | 638.6 / 538.8 | 1168 / 961.9 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 204.6 / 187.4; slow_1p08V_125C 300.0 / 279.9; fast_1p32V_m40C 139.8 / 129.4

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A->X positive_unate.
