# A21O_X1

Function: `X = (A1 & A2) | B1`

Area: 11.2896 um2 (3.36 um x 3.36 um, site yarq8t). Schematic: `cells/A21O_X1.cdl`; recipe: `cells/A21O_X1.stick`.

![A21O_X1 layout](img/A21O_X1.png)

| input pin | C rise fF | C fall fF |
|---|---|---|
| A1 | 2.937 | 2.881 |
| A2 | 2.978 | 2.956 |
| B1 | 3.259 | 3.230 |

| output | max_capacitance pF | X1 inverter inputs (typ) |
|---|---|---|
| X | 0.3 | 95 |

Limits: max_capacitance is the load at which this output's transition reaches 2.5074 ns (every input pin's max_transition, the last slew index) at slow_1p08V_125C with the slowest input ramp, capped at 0.3 pF (the last load index); the same in every corner's Liberty. Up to it, this cell drives its fanout inside the fanout's tables at every corner; beyond it the router must split the net or upsize (OpenROAD repair_design reads it).

Leakage at typ_1p20V_25C (pW): !A1&!A2&!B1: 157.1, !A1&!A2&B1: 128.1, !A1&A2&!B1: 151.3, !A1&A2&B1: 109.8, A1&!A2&!B1: 153.5, A1&!A2&B1: 109.8, A1&A2&!B1: 126.2, A1&A2&B1: 59.64

Delay A1 -> X (positive_unate), typ_1p20V_25C, ps, cell_rise / cell_fall:

| slew ns \ load pF | 0.001 | 0.039 | 0.108 | 0.3 |
|---|---|---|---|---|
| 0.0186 | 70.63 / 86.06 | 182.0 / 182.2 | 373.2 / 334.4 | 902.9 / 756.2 |
| 0.3294 | 159.4 / 166.5 | 273.9 / 268.1 | 465.1 / 420.8 | 995.7 / 842.9 |
| 2.5074 | 370.0 / 323.9 | 520.7 / 470.2 | 713.5 / 630.1 | 1245 / 1054 |

At slew 0.174 ns, load 0.039 pF by corner (ps, rise / fall): typ_1p20V_25C 235.3 / 232.4; slow_1p08V_125C 347.1 / 350.3; fast_1p32V_m40C 162.2 / 158.5

Full tables: `lib/yarq_<corner>.lib`. Timing arcs: A1->X positive_unate, A2->X positive_unate, B1->X positive_unate.
