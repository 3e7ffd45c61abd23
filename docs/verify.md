# Independent verification of the Liberty files

`make verify` (or `tests/suites/55_verify.py`, which `make test` runs) re-simulates every cell of the
committed `lib/yarq_<corner>.lib` files at all three corners and compares the simulations with the files.
The bench lives in `tests/verify/` and shares **no** code with `char/` or `views/`: its own Liberty
reader (`liberty.py`), boolean evaluator (`logic.py`), ngspice decks, stimulus and `.meas` lines
(`sim.py`), comparison (`bench.py`), planted faults (`faults.py`) and driver (`run.py`).

It reads only:

- the three committed Liberty files: units (`time_unit`, `capacitive_load_unit`, `voltage_unit`,
  `leakage_power_unit`; internal energy in capacitive_load_unit x voltage_unit^2), thresholds
  (`input/output_threshold_pct_*`, `slew_lower/upper_threshold_pct_*`, `slew_derate_from_library`),
  `nom_voltage`, `nom_temperature`, templates and each table's own indices, functions, `when` states,
  arcs and pins. Everything is converted to SI (s, F, J, W) before it is used, so a changed unit changes
  the stimulus the file asks for and the numbers it claims;
- `build/extract/<CELL>.spice` (built by `make`; `make verify` rebuilds nothing), port order from its
  `.SUBCKT` line; the ports other than VDD and VSS must be exactly the Liberty's pins;
- the kit models: `.lib cornerMOSlv.lib mos_tt|mos_ss|mos_ff` for typ_1p20V_25C / slow_1p08V_125C /
  fast_1p32V_m40C (corner from the library name, which must match the file name), with the kit's
  `.spiceinit` copied beside the decks plus `set num_threads=1`, `OMP_NUM_THREADS=1`, `PDK=ihp-sg13g2`.

Bad input stops the bench with one line, e.g.
`FAIL verify_input: build/extract/NOR2_X1.spice: cannot read netlist of NOR2_X1 (No such file or directory)`,
`FAIL verify_input: lib/yarq_slow_1p08V_125C.lib: line 300: unclosed '(' after pin`,
`FAIL verify_input: lib/yarq_fast_1p32V_m40C.lib: unknown corner 'yarq_ff_0p9V_0C' (known: ...)`.

Nothing the bench cannot judge is passed over: a cell of `cells/*.stick` without a group in a file
(`verify_cells_<corner>`), a missing table, `capacitance`, `max_transition`, leakage operating point or
simulated event, a corner's file absent from the cross-file checks, or a table missing in one file of
the three is a failure naming the cell, pin, table or corner. An ngspice run that exits non-zero, prints
an error line (one holding `error`, `fatal`, `failed`, `interrupted`, `aborted` or `timestep too small`:
no clean log of the bench holds any of them) or a result line (`@E`, `@L`) that does not parse fails its
cell with the log named; a deck that prints no result at all stops the bench.

## What is checked

For every cell, corner, arc (related pin -> output, from the Liberty) and **every sensitising state** of
the other inputs (all other inputs enumerated by the bench's own evaluation of the Liberty `function`,
also those outside the output's function), at three table points: first `[0][0]`, middle `[3][3]` and
last `[6][6]` index pair (slew index_1, load index_2 of the arc's own tables):

| check | rule |
|---|---|
| cell_rise, cell_fall, rise_transition, fall_transition | the **simulated** output edge picks the table. Every state's value <= table x (1 + tol); the worst (largest) over the states within tol of the table on both sides |
| rise_power, fall_power (all arcs, all three points) | the mean over the states of the internal energy of the events with a rising (falling) output, within tol x max(\|entry\|, 10 % of the table's largest \|entry\|) |
| rise/fall_capacitance of each input | the mean over every simulated point and state of every arc from the pin (both outputs of the multi-output cells) within tol of the Liberty; each sample inside `*_capacitance_range` widened by tol; `capacitance` within tol of the mean of the two |
| leakage | a DC operating point per input state; each `when` state (mean over the states it covers; the `when`s must cover every state exactly once) and `cell_leakage_power` (mean over the `when` states; TIEHI/TIELO: the one state; TAP/FILL: 0) within tol |
| arcs | every input that can toggle an output has exactly one `timing` and one `internal_power` group to it, no other input has one; `timing_sense` equals the bench's own unateness of the function (non_unate when the states have both polarities); a constant output has no arc |
| output direction | every simulated event switches the output the way the function says, and the output ends each window within 1 % of VDD of its rail |
| max_transition | equals the last slew index on every input pin |
| max_capacitance | within the load indices; at slow_1p08V_125C every arc and state to the output simulated at the slowest ramp at the Liberty's max_capacitance and at 0.9 x it: the load where each (arc, state, edge) reaches max_transition, linear through the two, and the smallest of them is the bench's limit, capped at the last load index; it must match the Liberty within tol. For a Liberty value equal to the last index the simulated transition there must be within max_transition (+ the transition tol) |
| corner order | every delay and transition entry of every table: slow > typ > fast (same indices in all three files) |
| max_capacitance in every file | one value per output pin in all three files |
| operating point | `nom_voltage` / `nom_temperature` match the corner name (1p20V_25C = 1.20 V, 25 C) |

Output: one `PASS/FAIL verify_<corner>_<CELL>` line per cell and corner (a FAIL lists the first problems),
`verify_cells_<corner>`, `verify_corner_order_slow_typ_fast`, `verify_maxcap_same_in_every_file`,
`verify_ngspice_output` (one real log read as the bench reads it), an indented summary of the ratios, the
run time, one line per planted fault, and one line per removed or garbled input (`input_verify_*`, below). The measured numbers are kept in
`build/verify/results.json`; `tests/verify/run.py --reuse` compares again without simulating; the decks
and ngspice logs are in `build/verify/<corner>/`.

## Method

- **Decks** (`sim.py`): one deck per (corner, cell, output), one copy of the extracted cell. Every input
  has its own `PULSE` source; VDD its own source. The measured output carries the load capacitor; other
  outputs of CMPMRG_X1, CMPMRGN_X1, CMPENC_X1 are left unloaded. A `.control` block runs one transient per
  (related pin, side state, point) one after the other: `alter @Vi_x[pulse] = [...]` on every input
  (related pin: 0 -> VDD ramp at T0 = 1 ns and back at T0 + 25 ns; the others flat at their state) and
  `alter Cload`, `tran`, measurements, `destroy all`. Kit models are loaded once per deck.
- **Stimulus**: a linear full-swing ramp whose lower-upper threshold time (from the file, x
  slew_derate_from_library) equals the slew index, i.e. full ramp = index / 0.6 here.
- **Measurements** per event (rising and falling input edge, 25 ns window each): the output voltage at
  both window ends decides the edge (`if` in the control block), then `meas` of the 50 % delay (input
  threshold of the input's edge to the output threshold of the output's edge) and of the 20-80 %
  transition, with the thresholds read from the Liberty.
- **Charges**: the current of the VDD source and of every input source drives a current-controlled
  current source (gain 1000) into a 1 pF meter capacitor (1e12 ohm in parallel, started at 0 V by `.ic`);
  a charge is the meter's voltage difference across the window. The meter node is under ngspice's
  truncation-error control, so the short-circuit current (rail to rail, through no capacitor) is
  integrated to the same tolerance as every node charge.
- **Internal energy** (the Liberty convention): supply energy over the 25 ns window (-VDD x supply
  charge), minus the leakage over the window (the state's DC leakage after the edge, from the leakage
  operating points, x 25 ns), minus on a rising output the energy that went into the load
  (VDD x C x the output's voltage step). The deck also reports the supply current over the window's
  last ns; the energy computed with that current as the "leakage" is shown in a FAIL message as a
  diagnostic only (see Findings). An event that switches k outputs (the Liberty functions, the bench's
  own evaluator) is shared by k internal_power tables, since STA adds every toggling output's table:
  each sample is the event's energy / k.
- **Pin capacitance**: charge drawn from the input source over the window of the rising edge (returned
  over the falling one) / VDD.
- **Leakage**: one `op` per input state (all 2^n) in a deck per cell, supply current x VDD.
- Work folders `build/verify/<corner>/`; 177 decks (59 per corner), two ngspice processes at a time
  (`VERIFY_JOBS`), biggest decks first; no time limit decides anything; everything is deterministic.

Internal energy is checked on **every** arc, rise_power and fall_power, at the three points (the mean
over the arc's states, as the Liberty writes it); the pin capacitance on every pin.

## Settings and their accuracy

`.option method=gear`, `reltol=1e-4 chgtol=1e-17 abstol=1e-14 trtol=0.3`, maximum step 0.5 ns,
no breakpoints other than the PULSE corners. They are constants of `tests/verify/sim.py` (`OPTIONS`,
`TMAX`): no environment variable changes them. The accuracy measurements below were made with other
values; to repeat one, edit the two constants in a copy of `tests/verify` and run its `run.py`.

- `chgtol=1e-17`: ngspice's truncation-error bound for a capacitor is reltol x max(|q|, chgtol). With the
  default chgtol (1e-14 C) every node below ~10 fF x 1 V - all internal nodes and the 1 fF load of the
  `[0][0]` point - is bound by chgtol instead of its own charge, i.e. hardly controlled. 1e-17 C is
  below the charge of any node here. `abstol` 1e-14 A for the small currents of the meters.
- `trtol=0.3` (ngspice default 7): with trtol 1 the delays and transitions were already within 0.1 % /
  0.5 %, but the small short-circuit energies of slow ramps at 300 fF (falling outputs, ~1e-15 J) were
  up to 3-4 % off, which made INV_X1/NAND2_X1 at slow fail against the Liberty falsely.
- The maximum step (0.5, 1 or 2 ns) changed neither time nor results (the quiet parts of the windows
  are cheap).

Measured against a tight reference of the same decks (reltol 1e-5, chgtol 1e-18, trtol 1, maximum step
0.1 ns; this reference is itself within 0.012 % delay, 0.11 % transition, 0.19 % energy of reltol 1e-6 /
0.05 ns; reltol 1e-6 with chgtol 1e-20 stopped with "timestep too small"). Max relative deviation;
energy relative to max(|reference|, 1 fJ):

| settings (typ, 5 cells: INV_X1 NAND2_X1 AND2_X1 XNOR2_X1 CMPMRG_X1) | CPU | delay | transition | energy |
|---|---|---|---|---|
| reltol 1e-4, chgtol 1e-17, trtol 7 (default) | 7.8 s | 0.18 % | 2.1 % | 5.6 % |
| reltol 1e-4, chgtol 1e-17, trtol 1 | 12.3 s | 0.045 % | 0.49 % | 1.8 % |
| reltol 1e-4, chgtol 1e-18, trtol 2 | 12.6 s | 0.073 % | 0.70 % | 1.4 % |
| reltol 3e-4, chgtol 1e-18, trtol 0.5 | 13.5 s | 0.062 % | 0.69 % | 1.1 % |
| reltol 1e-3, chgtol 1e-18, trtol 0.1 | 13.8 s | 0.042 % | 0.43 % | 0.77 % |

| settings (slow, 9 cells: INV_X1 NAND2_X1 NOR2_X2 XNOR2_X2 AND8_X1 MX2_X1 CMPMRGN_X1 BUF_X8 AND3_X1) | CPU | delay | transition | energy |
|---|---|---|---|---|
| reltol 1e-4, chgtol 1e-17, trtol 1 | 41 s | 0.082 % | 0.43 % | 3.0 % |
| reltol 3e-5, chgtol 1e-17, trtol 1 | 52 s | 0.026 % | 0.16 % | 1.1 % |
| **reltol 1e-4, chgtol 1e-17, trtol 0.3 (taken)** | 53 s | 0.024 % | 0.15 % | 1.1 % |
| maximum step = ramp / 20 (with trtol 1) | 310 s | 0.067 % | 0.36 % | 3.0 % |

The taken settings on the 9 cells at every corner against the reference (all states, three points, and
at slow the max_capacitance runs): pin capacitance within 0.005 % everywhere.

| corner | CPU bench / reference | delay max (median) | transition max (median) | energy max (median) |
|---|---|---|---|---|
| typ | 41 s / 73 s | 0.023 % (0.005 %) | 0.18 % (0.057 %) | 0.78 % (0.015 %) |
| slow | 60 s / 94 s | 0.024 % (0.006 %) | 0.15 % (0.050 %) | 1.11 % (0.018 %) |
| fast | 44 s / 75 s | 0.019 % (0.003 %) | 0.14 % (0.057 %) | 1.26 % (0.020 %) |

The largest energy deviations are 1e-17 J on events of ~1e-15 J (slow ramps at 300 fF, falling outputs).

## Tolerances

One relative tolerance per quantity, relative to the Liberty value (constants `TOL` in `bench.py`):

| quantity | tolerance | why |
|---|---|---|
| delay | 1.5 % | bench within 0.03 % of its tight reference; the Liberty within 0.44 % of the bench (char's own settings are within 0.75 % of tight, its 4-digit rounding adds 0.05 %): about 3x margin; a factor 2 and a 3 % change of one entry are caught |
| transition | 2.5 % | bench within 0.2 % of its reference; Liberty within 1.1 % of the bench (char's own: 1.6 % of tight) |
| internal energy | 3 % of max(\|entry\|, 10 % of the table's largest \|entry\|) | energies cross zero at fast ramps; bench within 1.3 % of its reference there, relative to the entry |
| pin capacitance | 2.5 % (mean; each sample inside the range +- 2.5 %) | bench means over 3 diagonal points, the Liberty over 49: up to 1.0 % apart |
| leakage | 1 % (below 1 fW compared as 0) | the DC operating point agrees within 0.12 % |
| max_capacitance | 3 % | follows the transition tolerance (transition is nearly linear in load); measured within 0.9 % |

The planted tests below prove both sides of the delay tolerance.

## Summary (measured, committed lib/ of this commit)

Ratio bench / Liberty at the compared points: median, worst (farthest from 1), and the largest
|bench - Liberty| relative to the tolerance's base (|entry|; energy: max(|entry|, 10 % of the table's
largest entry)), next to the tolerance. After the characteriser's fix below.

| corner | quantity | n | median | worst ratio | where | largest dev | tol |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | delay | 426 | 0.9998 | 1.0044 | BUF_X8 A->X cell_fall[0][0] | 0.44 % | 1.5 % |
| typ_1p20V_25C | transition | 426 | 0.9974 | 0.9889 | BUF_X8 A->X fall_transition[6][6] | 1.11 % | 2.5 % |
| typ_1p20V_25C | energy | 426 | 0.9992 | 0.9496 | CMPMRGN_X1 G1->GN fall_power[3][3] | 2.50 % (AND8_X1 H->X fall_power[6][6]) | 3 % |
| typ_1p20V_25C | pin capacitance | 134 | 1.0011 | 1.0096 | NAND8_X1 E fall_capacitance | 0.96 % | 2.5 % |
| typ_1p20V_25C | leakage | 693 | 0.9998 | 0.9989 | NAND2_X1 leakage '!A&B' | 0.11 % | 1 % |
| slow_1p08V_125C | delay | 426 | 0.9998 | 1.0042 | BUF_X8 A->X cell_fall[3][3] | 0.42 % | 1.5 % |
| slow_1p08V_125C | transition | 426 | 0.9977 | 0.9933 | BUF_X8 A->X fall_transition[6][6] | 0.67 % | 2.5 % |
| slow_1p08V_125C | energy | 426 | 0.9994 | 0.5621 | CMPMRGN_X1 G1->GN fall_power[0][0] (near zero) | 2.53 % (CMPMRGN_X1 EQ1->EQN fall_power[6][6]) | 3 % |
| slow_1p08V_125C | pin capacitance | 134 | 1.0011 | 1.0102 | BUF_X4 A fall_capacitance | 1.02 % | 2.5 % |
| slow_1p08V_125C | leakage | 693 | 1.0000 | 0.9996 | NAND8_X1 one state | 0.04 % | 1 % |
| slow_1p08V_125C | max_capacitance | 28 | 1.0000 | 1.0089 | CMPMRGN_X1 GN | 0.89 % | 3 % |
| fast_1p32V_m40C | delay | 426 | 0.9998 | 1.0039 | BUF_X8 A->X cell_fall[3][3] | 0.39 % | 1.5 % |
| fast_1p32V_m40C | transition | 426 | 0.9971 | 0.9898 | BUF_X8 A->X fall_transition[6][6] | 1.02 % | 2.5 % |
| fast_1p32V_m40C | energy | 426 | 0.9988 | 1.1789 | NAND2_X1 B->Y fall_power[3][3] (near zero) | 2.13 % (XNOR2_X1 A->Y fall_power[6][6]) | 3 % |
| fast_1p32V_m40C | pin capacitance | 134 | 1.0012 | 1.0101 | AND8_X1 C fall_capacitance | 1.01 % | 2.5 % |
| fast_1p32V_m40C | leakage | 693 | 1.0000 | 0.9988 | AND5_X1 one state | 0.12 % | 1 % |

Delays and transitions agree closely at every corner (the Liberty's transitions are 0.2-0.3 % larger
in the median: char's coarser time steps), all 28 max_capacitance values are the crossing within 0.9 %,
corner order holds for every entry, max_capacitance is the same in the three files. Result on the
committed files: 93 of 93 cell/corner lines pass.

## Finding (fixed): internal energy subtracted unsettled switching current as leakage

The first run of the bench on the Liberty of the commit before it failed four cell/corner lines:
`verify_typ_1p20V_25C_CMPMRGN_X1` (EQ1->GN, G0->GN fall_power), `verify_slow_1p08V_125C_CMPMRGN_X1`,
`verify_slow_1p08V_125C_NOR2_X1`, `verify_slow_1p08V_125C_NOR2_X2` (A->Y, B->Y fall_power), e.g.

| entry | bench (DC leakage) | Liberty then | bench with the end-of-window current as leakage |
|---|---|---|---|
| typ CMPMRGN_X1 G0->GN fall_power[3][3] | 0.0007900 pJ | 0.0007502 | 0.0007504 |
| typ CMPMRGN_X1 EQ1->GN fall_power[3][3] | -0.0003281 | -0.0003616 | -0.0003679 |
| slow CMPMRGN_X1 EQ1->GN fall_power[0][0] | 0.0001281 | 0.00008651 | 0.00008704 |
| slow NOR2_X1 A->Y fall_power[3][3] | 0.0001976 | 0.0001821 | 0.0001828 |
| slow NOR2_X2 A->Y fall_power[6][6] | 0.0009756 | 0.0009316 | 0.0009402 |

The characteriser subtracted, as "leakage over the window", the supply current averaged over the
window's last 2 ns times 25 ns. In many cells an internal node is still drifting 25 ns after the edge:
the supply current there is up to 56 times the state's DC leakage (the Liberty's own `leakage_power` of
that state, which the bench reproduces within 0.12 %). Taking that current as leakage removed part of
the switching energy: up to 1.5e-4 pJ per event (17 cells at every corner; AND5_X1, CMPENC_X1,
XNOR2_X1, NAND3_X1 the largest, where it is below 1 % of the entry). With the end-of-window current
the bench reproduced the Liberty's entries within 2 %, so the difference was this convention alone.
Fixed in char/characterise.py: the DC leakage of the state after the edge (from the leakage decks) is
subtracted; the moved entries are all fall/rise_power near zero (CMPMRGN_X1, NOR2_X1, NOR2_X2 up to
35 % of such an entry, everything else within 1.7 %). The energy is not converged at 25 ns either
(CMPMRGN_X1 G0->GN fall_power[3][3] at typ: 0.00079 pJ in 25 ns, 0.00088 pJ in 240 ns with DC
leakage); the 25 ns window is kept as the convention.

Within tolerance, for the record: fall_power at the last point `[6][6]` (2.5 ns slew, 300 fF) of the
buffered cells is 1.5-2.5 % above the bench in the Liberty (AND8_X1 H->X typ: bench 0.02591 pJ, tight
reference 0.02589, Liberty 0.02657; BUF_X2, AND3_X1, AND5_X1, CMPMRG_X1 G1->G similar at every corner):
char's coarser time steps (its documented energy accuracy is 2.6-2.8 % of the table's largest entry).
This is the closest the committed files come to the 3 % energy tolerance.

## Planted faults

Damaged copies of the Liberty text (in memory), judged by the same comparison against the simulations
already made (no re-simulation). Each must add a problem to the target cell (or the library):

| test | damage | caught by |
|---|---|---|
| planted_delay_doubled | AND2_X1 A->X cell_rise x 2 (typ) | worst state 0.5 x table |
| planted_rise_fall_swapped | cell_rise <-> cell_fall of the first arc whose rise and fall differ by > 20 % at the three points (AND2_X1 B->X) | a state above the table |
| planted_sense_flipped | AND2_X1 A->X positive_unate -> negative_unate | function says positive_unate |
| planted_pincap_halved | AND2_X1 A rise_capacitance / 2 | bench mean 0.003165 pF vs 0.001581 |
| planted_maxcap_first_index | first output limited below 0.3 pF (AND4_X1 X, slow) set to 0.001 pF | bench crossing 0.198 pF |
| planted_best_state | CMPMRG_X1 G1->G delay/transition entries at the three points written from its fastest side state (the bench's own values) | the state EQ1=0, G0=1 above the table |
| planted_time_unit_1ps | time_unit "1ps" (typ) | the file now asks for 18.6 fs ramps: no such simulation; values 1000x off |
| planted_delay_tol_over_fails / under_fails | the delay entry where bench and Liberty agree best (XNOR2_X2 A->Y cell_fall[6][6] at typ), x (1 + 1.5 % + 1 %) / x (1 - 1.5 % - 1 %) | ratio 0.976 / a state above the table |
| planted_delay_tol_over_passes / under_passes | the same entry x 1.005 / x 0.995 | nothing (must pass) |

| planted_transition_tol_* / planted_pincap_tol_* | the same four edges on the transition entry and the pin capacitance whose bench/Liberty ratio is closest to 1 (x (1 +- (tol + 1 %)) fail, x (1 +- (tol - 1 %)) pass) | tolerance |

All nineteen pass (the faults are caught, the in-tolerance copies are not flagged). Energy, leakage and
max_capacitance have planted faults far past their tolerance (max_capacitance at the first load index) but
no just-past pair yet (issue 20).

## Removed and garbled inputs

Each check of the bench is also run on a removed or garbled copy of its input, written in
`build/verify/inputs/` (the real files are never touched; `tests/lib/damage.py`), and must fail naming
what is missing; each prints `PASS input_verify_<how>: fails as it should (<the check's first FAIL
line>)`:

| test | damaged input | must fail with |
|---|---|---|
| input_verify_lib_removed | a folder of the three files without the typical one | `yarq_typ_1p20V_25C.lib: cannot read` |
| input_verify_netlist_removed | a folder of the netlists without INV_X1's | `INV_X1.spice: cannot read` |
| input_verify_lib_truncated | the typical file cut after half its lines | `line N: unclosed ...` (or `unexpected end of file`) |
| input_verify_cell_deleted | INV_X1's cell group deleted | `verify_cells_typ_1p20V_25C: ... no group for INV_X1` |
| input_verify_values_row_deleted | one row of the first cell_rise table deleted | `values are not 7 x 7` |
| input_verify_pin_capacitance_deleted | INV_X1 pin A's `capacitance` line deleted | `pin A: no capacitance` |
| input_verify_rise_to_fall | `cell_rise` changed to `cell_fall` in the first timing group | `no cell_rise table` |
| input_verify_leakage_deleted | the first `cell_leakage_power` line deleted | `has no cell_leakage_power` |
| input_verify_leakage_runs_removed / timing_run_removed | INV_X1's operating points / its first timing run left out of the simulations | `leakage: operating points missing` / `no simulation at slew ...` |
| input_verify_cross_corner_removed / cross_rise_to_fall | the cross-file checks without the typical file / with its first cell_rise renamed | `no Liberty file of corner typ_1p20V_25C` / `cell_rise: missing in typ_1p20V_25C` |
| input_verify_ngspice_results_removed / result_garbled / error_line / exit | a real log of the run (INV_X1_Y) without its result lines / with a `0` of its first `@E` line changed to `O` / with an ngspice error line added / read as exiting 1 | `no result line` / `result line(s) not understood` / `error line` / `exited 1` |

## Runtime

Measured with `taskset -c 2,3` (two cores; other jobs on the other cores of the host), VERIFY_JOBS=2:
177 decks, 1136 transients (each two 25 ns events) and 2016 operating points for the three corners.

| run | simulation wall | ngspice CPU typ / slow / fast | whole suite (wall) |
|---|---|---|---|
| final code | 155 s | 94 / 130 / 87 s | **160 s** |
| after the energy fix, cores 2,3 (others busy) | 132 s | 80 / 106 / 77 s | 137 s |
| earlier runs of the same decks | 158-181 s | 92-107 / 131-150 / 93-104 s | 163-188 s |

The same decks took up to 15 % more CPU in some runs on this shared host (nothing else on cores 2,3;
the numbers were identical); the two processes stay busy to the end (wall = CPU / 2). Slow costs more:
it adds the max_capacitance runs at the slowest ramp (164 transients). Per corner AND8_X1 and NAND8_X1
take 20-34 s of CPU each (8 arcs of 28-30 transistors, 256 leakage states), CMPMRG_X1 14-19 s (18 arc
states); the planted faults and the comparisons about 6 s. `tests/verify/run.py --reuse` repeats only
the comparison (8 s).

## Files

`tests/verify/liberty.py` (reader), `logic.py` (functions, sensitising states, unateness), `sim.py`
(decks, ngspice runs), `bench.py` (planning, simulation pool, comparison, summary), `faults.py` (planted
faults), `run.py` (driver); `tests/suites/55_verify.py`; `mk/verify.mk` (`make verify`).
