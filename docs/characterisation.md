# Extraction, characterisation and views

`make` (target `views`, in `mk/views.mk`) builds everything below from `cells/*.stick`, `cells/*.cdl` and
`build/gds`; `make lib` copies the regenerated views into `lib/` (committed); `make datasheets` and
`make compare` refresh `docs/datasheets/` and `docs/compare.md`. `tests/suites/50_views.py` checks them.

## Extraction: Magic 8.3 (`char/extract.py`)

Tool: **Magic 8.3** with the kit's `ihp-sg13g2.magicrc` (`extract all`, `ext2spice cthresh 0`).
Why Magic and not klayout-pex: Magic is installed on the CI image and runs offline in 0.4 s a cell;
klayout-pex needs a Python 3.12 venv fetched from PyPI on every fresh machine, and its netlist
(tried: `kpex --2.5D` on TAP|INV_X1|TAP) keeps the layout hierarchy with `sub!`/`$I2` names instead
of our ports, so it would need a second net-mapping step. Magic's sidewall capacitances run 30-60 %
above klayout-pex on this version (KIT-NOTES): our delays are on the pessimistic side. Magic gives
capacitances only (no resistances) for these short Metal1/poly wires.

Bulks: each cell is extracted **placed between two TAP cells** (`scripts/assemble.py sandwich`, the frame
the kit DRC/LVS checks use) and flattened, so the NWell and substrate of a tapless cell reach VDD/VSS
through the TAP ties as they do in a row. Nets are named from the Metal1 labels (8/25); the ports are
written in the order of `cells/<CELL>.cdl`. The TAPs add rail-to-rail capacitance only. Every device
gets `pre_layout=0` (Magic's overlap capacitance must not be counted again by the model). The step
stops if a CDL port is missing or if the total gate width per device model differs from the schematic.

## Characterisation: ngspice 45 (`char/characterise.py`, `char/bench.py`)

- Kit `.spiceinit` copied beside each deck (with `set num_threads=1` appended: two single-threaded
  ngspice processes side by side on two cores; with ngspice's default OpenMP threads two processes on two
  cores ran about 30x slower), `.lib cornerMOSlv.lib <section>`, `.temp`, `.option method=gear`.
- Corners: `typ_1p20V_25C` (mos_tt, 1.20 V, 25 C), `slow_1p08V_125C` (mos_ss, 1.08 V, 125 C),
  `fast_1p32V_m40C` (mos_ff, 1.32 V, -40 C).
- Tables 7x7, the kit Liberty's indices. index_1 input slew (20-80 %, ns):
  0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074. index_2 load (pF): 0.001, 0.0234, 0.039,
  0.0648, 0.108, 0.18, 0.3. Delays 50 %-50 %, transitions 20-80 %.
- Input: linear full-swing ramp whose 20-80 % time is the index (ramp = slew/0.6); a rising edge at
  0.5 ns and a falling one 25 ns later; the output must have settled within 1 % of VDD before each next
  edge and at the end, or the run stops.
- Arcs: for every (input, output) the sensitising states of the other inputs are enumerated from the
  recipe function, and **every** one is simulated (all other inputs, also those outside the output's
  function); each delay and transition entry of the single Liberty arc (cell_rise, cell_fall,
  rise_transition, fall_transition) is the **worst (largest) over those states** at that point, for a
  non-unate arc over the states of both polarities. No `when` arcs are written: STA sees the worst state on
  every arc. Internal power (rise_power, fall_power) is the **mean** over the same states: power is a sum
  over toggles, so the expected value is the right figure, and the worst state of an input shared by two
  outputs (CMPMRG_X1 EQ1) also switches the other output's gate, whose energy an STA power tool would
  then add twice (once per output's arc).
  Cells with more than one sensitising state per arc: CMPMRG_X1 / CMPMRGN_X1 (G1: 6 states, EQ1/G0 to the
  G output: 2, EQ1/EQ0 to the EQ output: 4) and MX2_X1 (A0, A1: 2). Before (up to the commit that added
  this line) a unate arc used its first state only, which for CMPMRG_X1 G1->G (EQ1=0, G0=0) was the fastest:
  the state EQ1=0, G0=1 is up to 1.5x slower. Input pin capacitance is the mean over every simulated
  point of every arc from the pin (all states).
- Decks (`char/characterise.py`, `char/bench.py`): one ngspice process per (arc, side state): **one copy**
  of the cell, and a `.control` block that runs the 49 points of the table one after another (`alter` of
  the input PWL and of the load capacitor, `tran`, `meas`, `destroy all`). Each run gets the time steps
  its own load needs, and the kit models are loaded once per deck (about 0.1 s a process).
  `characterise.py CORNER OUT.json [--extract DIR] [--work DIR] [CELL... | --plan PLAN]`: the options name
  only where the netlists are read (default `build/extract`) and where decks and logs go (default
  `build/char/work`); `YARQ_JOBS` only how many decks run at once. No environment variable chooses what
  is computed.
- ngspice errors stop the run (`char/bench.py` `run`): a deck whose ngspice exits non-zero, prints an
  error line or prints no result stops the characterisation with one line naming the deck and its log.
  An error line is one holding `error`, `fatal`, `failed`, `interrupted`, `aborted` or `timestep too
  small` (any case): every ngspice error message seen holds one of them (`Error: unknown subckt`, `Error:
  Could not find include file`, `Error: measure ... out of interval` with `meas ... failed!`, `fatal
  error`, `Simulation interrupted`), and no log of a clean run of every cell at every corner
  (`build/char/work`, `build/char/functional`, `build/char/compare`) holds any: they hold `Note:` lines
  (gmin stepping, `.control` runs) and, in four of the 222 leakage decks (AND8_X1 and NAND8_X1 at slow), `Warning: singular
  matrix: check node ...`, which ngspice resolves by gmin stepping in the same run. Before, an error was
  ignored whenever any measurement had parsed. A missing measurement (`need`), an output that has not
  settled, a table point without a value or a missing table also stop the run, naming the cell.
- Time step: ngspice's truncation-error control, `.option reltol=1e-3` and `.option trtol=0.05`
  (reltol x trtol = 5e-5, against 7e-4 with ngspice's defaults), maximum step 1 ns, the input ramps as
  plain two-corner PWL edges. The header keeps `reltol=1e-4` for the functional check; the later option
  wins in the characterisation decks. abstol (1 pA) and vntol (1 uV) are ngspice's defaults (0.1 pA /
  0.1 uV changed nothing measurable; the smallest leakage current per state is about 4 pA).
- Charge meters: the supply current and the load current each drive a current-controlled current source
  (gain 1e3) into a 1 F capacitor that starts at 0 V (`.ic`); the charge over an edge window is the
  difference of that node voltage / 1e3. The short-circuit current runs from rail to rail through no
  capacitor, so the truncation-error control never sees it; as a node charge it is integrated under the
  same control as every other charge, and supply and load charge come from the same integration (on a
  rising output the internal energy is about 1 % of either at 300 fF, so two differently integrated
  numbers would not do; measured: 9 % off with a meter on the supply and `.meas integ` on the load).
- Every setting that shapes a number is in `char/settings.py` (corners, table indices, window, tolerances,
  charge-meter gain, decks per cell, digits): no environment variable changes a number, and the file is an
  input of every key (below). `REFERENCE = True` there restores the earlier benches exactly (7 copies per
  deck, one deck per slew row, trtol 7, reltol 1e-4, 200 ps maximum step, PWL breakpoints every
  max(2.5 ps, ramp/100) on the ramps and every 1-5 ps for 200 ps after them, `.meas integ` charges); the
  accuracy comparison below used it (then through an environment variable, since removed).
- Internal energy (pJ, Liberty rise_power/fall_power by output edge): supply energy VDD*Q(VDD) over the
  25 ns edge window, minus the leakage over that window (the DC leakage of the input state after the
  edge, from the leakage decks), minus on a rising output the energy the load took (VDD times the charge
  through a 0 V source in series with the load, metered like the supply). Small negative values at the
  fastest input slews are real: charge fed back through the gate-drain capacitance returns to VDD.
  Until the independent bench (docs/verify.md) found it, the leakage subtracted was the supply current
  over the window's last 2 ns: in 17 cells an internal node is still drifting 25 ns after the edge and
  that current was up to 56x the state's DC leakage, so near-zero fall_power entries of CMPMRGN_X1,
  NOR2_X1 and NOR2_X2 were up to 14 % low (at most 1.4 % of a table's largest entry).
  **Shared events** (issue 14): an edge that switches k outputs of a multi-output cell (CMPENC_X1 A with
  B=1: G and EQ; CMPMRG*_X1 EQ1 in some states: both outputs) puts its energy in k tables, and an STA power
  tool (OpenSTA: every output's internal power at that output's toggle rate) adds all k. Each table now
  holds the event's energy divided by k (`switching_outputs`); before, the whole event stood in every
  table. scripts/block_power.py found it: OpenSTA with the old tables gave 1.33x ngspice's supply power on
  the same netlist and toggles, 1.05x with the split (docs/blocks.md, "Power two ways").
- Input pin capacitance: charge drawn from the input source over the edge / VDD, averaged over every
  simulated point and side state of every arc from the pin (rise and fall separately; min/max as
  `*_capacitance_range`).
- Leakage per input state: the supply current at DC inputs, times VDD (pW; TAP and FILL, which have no
  device, draw exactly 0; a cell with devices below `LEAK_FLOOR_PW` of char/settings.py (1 fW), or giving current back, stops the run), one
  copy per state, 16 states per deck (AND8_X1's 256 states: 16 decks, so the cores share them), from a DC
  operating point (`op` in a `.control` block; issue 16). Before, each deck ran a 50 ns transient and took
  the mean over its last 5 ns: the inputs are held from time 0, so that transient stayed at the operating
  point it started from (on INV_X1, NAND2_X1, XOR2_X1, CMPMRG_X1 and AND8_X1 at typ the two agree within
  0.11 %, every state). `cell_leakage_power` is the mean over states.
- Liberty (`char/liberty.py`): units ns, pF, pW, pJ; measured numbers written with **4 significant
  digits, trailing zeros kept** (0.2 is written `0.2000`), so the written text says how precise a number
  is; table indices, limits and areas are written exactly. ngspice is deterministic for a given deck
  (and the extracted netlists are written in one canonical order), so two runs on the same machine give
  the same file. The committed file is compared with the regenerated one at **one relative tolerance,
  0.5 %** on every number (the text around the numbers must be identical): on another CPU ngspice lands a
  few parts in 1e6 away and the 4-digit rounding adds at most 0.05 %. A doubled number or one 1 % off is
  a difference; 0.2 % passes. Datasheets and `docs/compare.md` are written and compared the same way.
- **Limits** (`max_loads` in `char/liberty.py`): every input pin has `max_transition` 2.5074 ns, the
  last slew index. Each output pin's `max_capacitance` is the load at which its output transition
  reaches 2.5074 ns at the slowest corner (`slow_1p08V_125C`, `LIMIT_CORNER` in `mk/views.mk`) for any
  input slew of the table, read on the rise and fall transition tables of every arc ending at the pin as
  written (linear between load indices, as STA interpolates), rounded down to 4 digits, capped at the
  last load index (0.3 pF). The same number is written in all three corners' files. A cell loaded up to
  its max_capacitance therefore drives its fanout inside the fanout's tables at every corner
  (`tests/suites/52_limits.py` checks every output at every corner, and that the slow-corner limit is the
  crossing itself, not a smaller number; a copy with one limit raised to 0.3 pF where that breaks
  max_transition must fail; every output of every recipe with arcs must be in each file, and a missing
  cell, output, transition table or max_capacitance, a truncated table or an absent corner fails naming
  it, each shown by a removed or garbled copy, `input_limits_*`). Before, every output said 0.3 pF and 45 slow-corner transition tables of 10
  X1 cells went past 2.5074 ns there (NAND3_X1 C->Y fall 3.94 ns).

### Run time and accuracy (24 cells, 2 cores)

Measured on the 8-core host with `taskset` on two otherwise idle cores: cores 0 and 1 were taken by a
`make test` of another checkout pinned there during the measurement, so the old benches ran on cores
4,5 and the new ones on cores 2,3, in the same hour; the old benches' time matches the ~870 s per
corner measured on cores 0,1 before. Same extracted netlists for both (a snapshot of `build/extract`).

| corner | old benches: wall (CPU) | new benches: wall (CPU) | speed-up |
|---|---|---|---|
| typ_1p20V_25C | 797 s (1567 s) | 251 s (481 s) | 3.2x |
| slow_1p08V_125C | 876 s (1706 s) | 221 s (432 s) | 4.0x |
| fast_1p32V_m40C | 891 s (1733 s) | 258 s (495 s) | 3.5x |
| three corners | 42.7 min | **12.2 min** | 3.5x |

About 80 ngspice processes per corner instead of 530 (one per arc and side state, plus 35 leakage
decks). AND8_X1 alone is a third of the time (8 arcs x 49 runs of 30 transistors; its 256 leakage states
about 8 %). On cores shared with another job the wall time grows accordingly.

**What was measured** (typ, INV_X1 NAND2_X1 NOR2_X1 XNOR2_X1 AND2_X1 BUF_X4 CMPMRGN_X1, AND8_X1 where
noted; "tight" = the old benches with reltol 1e-6, see below):

| change | effect on time | accuracy | taken |
|---|---|---|---|
| reltol 1e-3 instead of 1e-4, nothing else | -20 % | slew 3.7 %, energy 3.8 % off the old run | no |
| drop the PWL breakpoints (ngspice default trtol 7) | -75 % | delay 14 %, slew 26 %, energy 44 % off | no |
| ... with trtol 0.1 instead | -70 % | within 0.4 % / 1.3 % / 2.2 % of tight | yes (base) |
| maximum step 1 ns instead of 200 ps | -17 % Newton iterations | unchanged (< 0.05 %) | yes |
| window 2 x 12 ns instead of 2 x 25 ns | none (quiet steps are 1 ns) | energy 175 % off: 300 fF outputs not settled when the leakage is read | no |
| whole cell (49 copies) in one deck | 3x slower | - | no |
| KLU (`.option klu`) | none (factor + solve 4 % of the time, device evaluation 90 %) | identical | no |
| one copy, the 7 loads run one after another (`alter`) | -40 % on AND8_X1 | energy 5 % off at slow ramps / 300 fF | yes, with the meters |
| charge meters on supply and load | +30 % | energy within 1 % of tight (at trtol 0.1) | yes |
| all 7 slew rows in one process (`alter @Vin[pwl]`) | -0.1 s per row (model load) | identical | yes |
| reltol 1e-3 / trtol 0.05 instead of reltol 1e-4 / trtol 0.3 | -25 % | see the table below | yes |
| reltol 1e-3 / trtol 0.1 | a further -20 % (9.9 min for three corners) | delay 1.3 %, energy 6 %, cap 1.4 % off | no |
| abstol 1e-13, vntol 1e-7 | none | none | no |

No table point is simulated twice: every deck is a distinct (arc, side state), a non-unate arc needs both
side states (each delay and transition entry is the worst of them), and the leakage states are distinct.

**Accuracy.** Every table was compared with the old benches (reference mode, identical to the
code before this change) on the same netlists, all 24 cells, and - to see which of the two is right where
they differ - with a tight run: the old benches with reltol 1e-6 (typ: 11 cells including AND8_X1,
XNOR2_X2, CMPMRG_X1; slow and fast: 7 cells). Max / median relative deviation in %; energy relative to
max(|entry|, 10 % of the table's largest entry) because the tables cross zero, and also relative to the
table's largest entry; leakage per state.

| corner | comparison | delay | slew | energy | energy / table max | pin cap | leakage |
|---|---|---|---|---|---|---|---|
| typ | new vs old, 24 cells | 0.68 / 0.07 | 17.2 / 0.24 | 4.8 / 0.33 | 2.8 / 0.16 | 0.99 / 0.11 | 0.09 / 0.00 |
| typ | new vs tight, 11 cells | 0.72 / 0.08 | 1.37 / 0.28 | 4.9 / 0.16 | 2.6 / 0.08 | 0.97 / 0.08 | 0.10 / 0.02 |
| typ | old vs tight, 11 cells | 0.20 / 0.01 | 20.5 / 0.12 | 1.6 / 0.05 | 0.8 / 0.03 | 0.14 / 0.02 | 0.10 / 0.02 |
| slow | new vs old, 24 cells | 0.62 / 0.06 | 14.5 / 0.23 | 9.2 / 0.34 | 2.6 / 0.22 | 0.99 / 0.11 | 0.01 / 0.00 |
| slow | new vs tight, 7 cells | 0.56 / 0.08 | 1.54 / 0.26 | 9.1 / 0.13 | 2.1 / 0.06 | 0.97 / 0.07 | 0.00 / 0.00 |
| slow | old vs tight, 7 cells | 0.20 / 0.01 | 1.85 / 0.16 | 4.2 / 0.12 | 1.1 / 0.05 | 0.14 / 0.03 | 0.00 / 0.00 |
| fast | new vs old, 24 cells | 0.74 / 0.08 | 18.4 / 0.27 | 3.0 / 0.35 | 2.1 / 0.11 | 0.98 / 0.10 | 0.12 / 0.00 |
| fast | new vs tight, 7 cells | 0.51 / 0.08 | 1.30 / 0.33 | 2.3 / 0.16 | 2.0 / 0.04 | 0.79 / 0.06 | 0.01 / 0.00 |
| fast | old vs tight, 7 cells | 0.53 / 0.01 | 2.77 / 0.03 | 1.0 / 0.04 | 0.3 / 0.01 | 0.15 / 0.02 | 0.00 / 0.00 |

- Delay: within 0.75 % of the old run everywhere (median 0.07 %).
- Slew: median 0.25 %, 95th percentile 0.7-0.9 %. The large maxima against the old run are the old run's
  errors at the lightest load (1 fF), where the output switches in 10-60 ps: AND8_X1 (39 of 784 points
  more than 2 % off at typ; worst F->X fall_transition at the slowest slew: old 17.4 ps, new 14.4 ps,
  tight 14.5 ps), XNOR2_X2 (old up to 8.4 % off tight, new 1.4 %), and the first row of AND2..AND5 and
  CMPMRG_X1 (2-3 %). Against the tight run the new slews are within 1.6 % at every corner, the old ones
  within 2.8 % (20 % on AND8_X1 at typ, 22 % at fast; AND8_X1 at fast against its tight run: new delay
  0.44 %, slew 0.68 %, energy 2.4 %).
- Energy: median 0.3 %, 95th percentile 1.1-1.6 %. The largest relative values are small entries near
  zero at the lightest load: the worst (slow, CMPMRGN_X1 EQ1->GN fall_power, slew 1.26 ns, 1 fF) is
  -0.000120 pJ new, -0.000132 old and tight, i.e. 1.2e-5 pJ. Against the table's largest entry every
  energy is within 2.8 %.
- Pin capacitance within 1 % (the input charge is still a `.meas integ` of the input current), leakage
  within 0.12 % (one state of AND5_X1/AND8_X1 at fast; reltol 1e-3 in the leakage decks).
- In the written Liberty (3 significant digits): delay max 0.99 % (one rounding step, 95th percentile
  0.45 %), slew 95th percentile 0.9 %, energy 95th percentile 1.2 %, cap max 1.0 %, leakage max 0.9 %
  (377 -> 378 pW).

## Profile (issue 16, `char/profile.py`)

`char/profile.py CORNER OUT.md` re-runs the characteriser's own decks (`characterise.jobs_for`) and
measures each ngspice process's CPU (`os.wait4`), the CPU of the same deck with an empty `.control` block
(kit models and netlist loading only) times the number of decks, the accepted time points of every
transient, and the Python CPU of the reduction and writing. Measured on the 42 cells of issue 15, four
ngspice at a time on four cores of this machine (others busy), leakage decks already as DC operating
points (below):

- corner typ_1p20V_25C: 42 cells, ngspice CPU 1430.1 s, of which loading 56.1 s (3.9 %), transients 1374.0 s (96.1 %), python 1.06 s, wall 362 s with 4 jobs
- corner slow_1p08V_125C: 42 cells, ngspice CPU 1242.5 s, of which loading 50.7 s (4.1 %), transients 1191.7 s (95.9 %), python 0.95 s, wall 315 s with 4 jobs
- corner fast_1p32V_m40C: 42 cells, ngspice CPU 1324.5 s, of which loading 53.5 s (4.0 %), transients 1271.0 s (96.0 %), python 1.00 s, wall 338 s with 4 jobs

| cell | decks (timing / leakage) | transients | ngspice CPU s typ / slow / fast | of it leakage decks (typ) | accepted points per transient, typ (mean / max) | share of the three corners % |
|---|---|---|---|---|---|---|
| AND8_X1 | 8 / 16 | 392 | 186.4 / 166.0 / 166.1 | 32.4 | 422 / 451 | 13.0 |
| NAND8_X1 | 8 / 16 | 392 | 175.2 / 139.9 / 138.8 | 30.1 | 420 / 458 | 11.4 |
| CMPMRG_X1 | 18 / 1 | 882 | 118.9 / 126.0 / 125.8 | 0.6 | 368 / 430 | 9.3 |
| CMPMRGP_X2 | 18 / 1 | 882 | 122.3 / 115.3 / 116.4 | 0.8 | 361 / 450 | 8.9 |
| A221OI_X1 | 21 / 2 | 1029 | 111.8 / 87.3 / 103.9 | 1.5 | 351 / 392 | 7.6 |
| CMPMRGP_X1 | 18 / 1 | 882 | 91.7 / 81.0 / 85.0 | 0.7 | 356 / 439 | 6.4 |
| CMPMRGN_X1 | 18 / 1 | 882 | 97.3 / 75.9 / 81.1 | 0.6 | 362 / 452 | 6.4 |
| A22OI_X1 | 12 / 1 | 588 | 49.6 / 42.2 / 49.9 | 0.5 | 354 / 394 | 3.5 |
| AND5_X1 | 5 / 2 | 245 | 42.8 / 35.8 / 37.2 | 1.4 | 366 / 406 | 2.9 |
| XNOR2_X2 | 4 / 1 | 196 | 42.4 / 33.4 / 37.4 | 0.4 | 424 / 481 | 2.8 |
| CMPENCN_X1 | 6 / 1 | 294 | 40.7 / 30.1 / 38.8 | 0.4 | 382 / 469 | 2.7 |
| CMPENC_X1 | 6 / 1 | 294 | 37.7 / 32.0 / 38.2 | 0.3 | 379 / 463 | 2.7 |
| MX2_X1 | 6 / 1 | 294 | 35.3 / 30.3 / 33.3 | 0.5 | 387 / 469 | 2.5 |
| A21OI_X2 | 5 / 1 | 245 | 31.0 / 30.4 / 30.5 | 0.4 | 377 / 440 | 2.3 |
| O21AI_X2 | 5 / 1 | 245 | 31.8 / 24.3 / 30.3 | 0.4 | 373 / 418 | 2.2 |
| AND4_X1 | 4 / 1 | 196 | 26.1 / 21.3 / 25.7 | 0.9 | 365 / 403 | 1.8 |
| A21O_X1 | 5 / 1 | 245 | 22.9 / 20.1 / 22.2 | 0.4 | 366 / 416 | 1.6 |
| XOR2_X1 | 4 / 1 | 196 | 21.9 / 18.8 / 20.6 | 0.3 | 369 / 457 | 1.5 |
| XNOR2_X1 | 4 / 1 | 196 | 23.1 / 16.9 / 21.1 | 0.3 | 368 / 455 | 1.5 |
| A21OI_X1 | 5 / 1 | 245 | 16.3 / 14.7 / 16.0 | 0.3 | 361 / 397 | 1.2 |
| O21AI_X1 | 5 / 1 | 245 | 15.8 / 14.1 / 14.5 | 0.3 | 347 / 391 | 1.1 |
| AND3_X1 | 3 / 1 | 147 | 13.0 / 11.0 / 13.6 | 0.4 | 368 / 414 | 0.9 |
| BUF_X8 | 1 / 1 | 49 | 10.9 / 10.1 / 9.7 | 0.2 | 395 / 450 | 0.8 |
| NAND3_X1 | 3 / 1 | 147 | 9.0 / 9.5 / 8.1 | 0.3 | 348 / 396 | 0.7 |
| INV_X8 | 1 / 1 | 49 | 9.1 / 7.8 / 7.7 | 0.3 | 389 / 446 | 0.6 |
| NAND2_X2 | 2 / 1 | 98 | 8.5 / 7.2 / 7.8 | 0.2 | 370 / 422 | 0.6 |
| NOR2_X2 | 2 / 1 | 98 | 6.7 / 7.7 / 8.0 | 0.2 | 373 / 435 | 0.6 |
| AND2_X1 | 2 / 1 | 98 | 5.3 / 6.5 / 6.5 | 0.2 | 367 / 410 | 0.5 |
| BUF_X4 | 1 / 1 | 49 | 4.6 / 3.5 / 5.3 | 0.2 | 380 / 429 | 0.3 |
| NAND2_X1 | 2 / 1 | 98 | 3.9 / 4.1 / 5.0 | 0.1 | 359 / 416 | 0.3 |
| NOR2_X1 | 2 / 1 | 98 | 3.4 / 4.5 / 4.6 | 0.2 | 365 / 399 | 0.3 |
| INV_X4 | 1 / 1 | 49 | 3.9 / 4.0 / 3.9 | 0.2 | 377 / 421 | 0.3 |
| BUF_X2 | 1 / 1 | 49 | 2.6 / 3.7 / 3.7 | 0.2 | 376 / 421 | 0.3 |
| BUF_X1 | 1 / 1 | 49 | 3.0 / 2.4 / 3.0 | 0.2 | 364 / 409 | 0.2 |
| INV_X2 | 1 / 1 | 49 | 2.6 / 2.4 / 2.3 | 0.1 | 368 / 424 | 0.2 |
| INV_X1 | 1 / 1 | 49 | 1.6 / 1.2 / 1.6 | 0.2 | 360 / 400 | 0.1 |
| TIELO | 0 / 1 | 0 | 0.2 / 0.2 / 0.1 | 0.2 | - | 0.0 |
| TIEHI | 0 / 1 | 0 | 0.2 / 0.2 / 0.1 | 0.2 | - | 0.0 |
| TAP | 0 / 1 | 0 | 0.2 / 0.2 / 0.1 | 0.2 | - | 0.0 |
| FILL4 | 0 / 1 | 0 | 0.2 / 0.2 / 0.1 | 0.2 | - | 0.0 |
| FILL2 | 0 / 1 | 0 | 0.1 / 0.2 / 0.2 | 0.1 | - | 0.0 |
| FILL1 | 0 / 1 | 0 | 0.1 / 0.2 / 0.2 | 0.1 | - | 0.0 |
| total | 209 / 74 | 10241 | 1430 / 1242 / 1324 | 77.6 | 369 / 481 | 100 |

Where the CPU goes:
- **Transients, 96 %.** Model and netlist loading is about 0.2 s a process, 4 % in all (283 processes a
  corner); parsing the logs, reducing the tables and writing the JSON take about 1 s a corner.
- Each transient takes about 370 accepted time points (the same for the fastest and the slowest point of
  a table), about 3 Newton iterations each; device evaluation (PSP 103 through OSDI) is about 90 % of a
  step's time. On AND8_X1 at the lightest point 213 of the 400 points lie in the 0.5 ns after the rising
  edge and 123 after the falling one, at 1-2 ps apart: the truncation-error bound (reltol 1e-3 x trtol
  0.05) holds the step there while the three stages switch. The quiet rest of the 50 ns window takes
  about 55 points.
- By cell: AND8_X1 and NAND8_X1 a quarter (8 arcs of a 30-transistor cell, 256 leakage states each), the
  four merge cells (CMPMRG*, 18 arc and side-state decks each) 30 %, A221OI_X1 8 % (21 decks).

What was tried in this issue (typ, AND8_X1's first deck or the bench-char cells; the regeneration
tolerance is 0.5 % on every Liberty number):

| change | CPU | Liberty numbers | taken |
|---|---|---|---|
| leakage from a DC operating point (`op`) instead of a 50 ns transient | leakage decks -20 % (their `op` still needs gmin stepping), about -2 % in all | leakage within 0.113 %, all else identical | yes |
| one ngspice process a cell (models loaded once) | at most -4 % (the loading share) | - | no: side states and outputs change the netlist, so a cell needs several circuits |
| the operating point of the first run as `.nodeset` for the other 48 | -7 % | slews up to 0.26 %, input charge samples up to 3.4 % off | no |
| `.option noopiter` (no Newton attempt before gmin stepping) | -5 % | transition 0.554 %, a near-zero energy 0.94 % off | no |
| window 2 x 10 ns / 2 x 5 ns instead of 2 x 25 ns | -8 % / -11 % | - (leakage subtracted over a shorter window) | no: small, and the last window change put energies off |
| `method=trap` | -18 % | input charge 14-39 % off | no |
| `.option maxord` 3-6 | none | identical | no |
| tiling instead of deep for the abutment array's maximal deck | none (107 s vs 104 s a chunk) | - | no |

So the step count, which the accuracy settings fix, is the cost; none of the levers above halves it at
the regeneration tolerance: the 2x goal of issue 16 stays open (docs/open-goals.md). What did cut CI time
elsewhere in issue 16: the kit DRC of every cell in one run (one TAP|cell|TAP layout, 72-94 s for 42 cells
instead of 42 runs of about 15 s), QA deck v1 in one run on that layout (4-8 s instead of 42 x 4.5 s).
`make bench-char` measures the characteriser against the commit before this issue (README).

## Keyed characterisation (`char/keys.py`)

Every cell group of `lib/yarq_<corner>.lib` carries a comment after its `cell (NAME) {` line:

```
    /* yarq key <key> text <digest of the group's text without this comment>
       netlist <d> cell <d> area <d> corner <d> section <d> models <d> limit_corner <d> ...
       spiceinit <d> ngspice <d> settings <d> char/bench.py <d> ... char/liberty.py <d> */
```

Each `<d>` is the digest (the first 16 hex digits of SHA-256) of one input the group's numbers are made
from, and the key the digest of that list:

| input | what is digested |
|---|---|
| netlist | the cell's extracted netlist (`build/extract/CELL.spice`, written in one canonical order), comment lines dropped |
| cell | pins, port order, kind and functions as `char/cellinfo.py` reads them from `cells/` |
| area | the area the group states (prBoundary of `build/gds/CELL.gds`) |
| corner, section, models | the corner's name, cornerMOSlv.lib section, VDD and temperature (`char/settings.py`); the text of that section of the kit's `cornerMOSlv.lib`; every kit model file it includes, transitively, and the library's text outside any section |
| limit_corner, limit_section, limit_models | the same for the limit corner (slow), whose transition tables give every file's `max_capacitance` (groups of the other corners only) |
| spiceinit | the `.spiceinit` the decks run with (the kit's plus `set num_threads=1`) and the four OSDI model files it loads |
| ngspice | the output of `ngspice -v` |
| settings | every other upper-case name of `char/settings.py`, by value (table indices, window, tolerances, meter gain, decks per cell, digits, the limit corner): a setting added later enters too, a comment does not |
| char/bench.py, char/characterise.py, char/cellinfo.py, char/liberty.py | each characteriser source file, whole |

`make` computes every cell-corner's inputs after extraction (`char/keys.py plan`, about 1 s for all) and
lists the cells whose committed group is missing, has no or a garbled key comment, no longer matches its
text digest (edited by hand), or has any input changed; `char/characterise.py --plan` simulates exactly
those (none: no ngspice run), and `char/liberty.py` writes the file from the new groups and the committed
groups of every other cell, kept byte for byte. With nothing changed the written file equals the committed
one. `make lib` commits new groups. `make recharacterise` lists every cell at every corner and so re-runs
everything from nothing. A plan file is rewritten only when its cells or their keys change, not when only
the reason does: the `make lib` after `make recharacterise` plans every cell again (stale against `lib/`),
with the keys just characterised, and so runs no ngspice (measured after this change's full run; before
it, the plans were compared as whole text, so the new reasons alone rewrote them and, by the rules in
mk/views.mk, `make lib` would have characterised everything a second time). `char/keys.py dry-run` lists what `make` would re-run and why, and writes nothing.

What one change reaches: a cell's netlist, recipe pins/functions or area: that cell at every corner; a
corner's entry in `settings.CORNERS`, its section of cornerMOSlv.lib: every cell at that corner, and for
the limit corner every cell at every corner; any other setting, a characteriser source file, a model file
included by the sections, `.spiceinit` or an OSDI file, the ngspice build: everything (a full run).

**What CI proves on every landing** (`tests/suites/53_char_keys.py`, `50_views.py`, `55_verify.py`): every
cell is rebuilt and re-extracted and its key recomputed at every corner; a key that differs from the
committed one fails with one line naming the cell, the corner and the input that changed, and so does a
group whose text no longer matches its digest, a missing or garbled key and a missing group or file; the
Liberty files written again from the groups equal the committed files byte for byte; the independent bench
re-simulates its points of every arc, side state and corner (docs/verify.md); one arc a cell re-simulates
within 10 % of its table and a halved delay is caught (`resim_<CELL>`, `planted_lib_delay_halved`).
Cases on copies of the inputs (53_char_keys): one cell's netlist, one characteriser file, one corner's
temperature (a corner that is not the limit corner, then the limit corner), another setting, a comment in
the settings file, one model file, one corner's section, the ngspice version: the dry run must list
exactly the cell-corners named above and no other; one number of INV_X1 at typ set just past the
regeneration tolerance, a key comment removed, a key digit changed, a group removed, a file removed: the
check fails on exactly that cell and corner (or file); a missing netlist stops the key computation with a
line naming the file. One real re-run: on the copy with the edited number, the plans list INV_X1 at typ
and nothing at the limit corner, characterise.py runs INV_X1's decks only (no ngspice at the limit
corner), and the written file keeps every other group byte for byte, its INV_X1 group is current again and
within 0.5 % of the committed one, while the edited number is not. The suite's own judges on removed and
garbled copies (`input_*`, `tests/lib/damage.py`, in `build/test_keys/inputs`) must fail naming what is
missing: `keys_current` with each corner's file removed, the typical file cut short, INV_X1's group
deleted and the word `text` of NAND2_X1's key comment changed; the regeneration comparison
(`scripts/lib_regen.py`, which also fails when no number was compared) with the new file removed, cut
short, INV_X1's group deleted and `cell_rise` changed to `cell_fall`; the dry run's reading with a corner
name garbled and with a non-zero exit; `characterise.py --plan` with the plan removed and naming a cell
without a recipe.

## Open points

- Run time of a full characterisation (every cell-corner; 42 cells; `make recharacterise` on a fresh clone of
  2b4e257): 261 + 259 + 272 s on eight cores with nothing else running (14 min 44 s for the whole target),
  1180 + 1076 + 1100 s on two cores beside two CI runs (59 min 24 s). One corner after the
  other, as many ngspice processes at a time as `make` has jobs (JOBS, default nproc: YARQ_JOBS); a line
  `characterise CORNER: k/N cells, E s` at most every 30 s while it runs. A run with every key current
  starts no ngspice (`characterise CORNER: 0 cells`). The full run after the change that made ngspice
  errors stop the run (`make recharacterise` on four cores, `taskset -c 4-7`, YARQ_JOBS=4, other jobs on
  the host's other cores): 775 + 508 + 480 s, 29 min 27 s for the target; `scripts/lib_regen.py lib
  build/views`: 46 813 numbers a corner, largest deviation 0.000 % (only the key comments changed).
- `lib/` at the commit before this change was regenerated with an intermediate state of this work (trtol
  0.1, one deck per slew row, a charge meter on the supply only): a supply charge from the meter minus a
  load charge from `.meas integ` puts some rise_power entries at 300 fF up to about 9 % off (measured on
  the 10-cell set). `make lib` with this version replaces them.
- ngspice can stop with "Timestep too small" on the 0 V load-current source at very small time steps
  (seen with 2-5 ps reference settings, not with the production settings); the run then stops with a
  message naming the deck (in a sequential deck a failed run leaves its measurements missing).

## Functional check (`char/functional.py`)

At typ and slow, on each extracted netlist: one copy steps through every input combination (4 ns slots,
50 ps edges, 10 fF on each output; largest time step 1 ns, a quarter slot: with ngspice's default, the
20 ps print step, AND8_X1's 256 slots took 39 s instead of 7.4 s at typ for the same levels within 4 nV); at the end of each slot the output must be above 0.9 VDD where the
truth table of the recipe function (the same expression `lib/yarq.v` assigns) is 1 and below 0.1 VDD
where it is 0. TIEHI/TIELO: output loaded by 100 fF and 100 kOhm to the opposite rail must stay within
0.1 VDD of its rail. TAP/FILL (no function): DC test - no device in the extracted netlist and, with VDD
applied, the supply current is below 1 pA (rails not shorted). Reports:
`build/reports/functional_<corner>.txt`, one `CELL CORNER PASS|FAIL detail` line a cell and a closing
`END functional CORNER: N cells, K failed` line. A failing cell fails `make` (mk/views.mk): the report is
moved to `functional_<corner>.failed.txt`, so the next `make` runs the check again and
`tests/suites/50_views.py` finds no report and names the failed one; a run that cannot finish (an ngspice
error, a missing netlist) writes no report. Before, `|| test -s` let any written report through make.

## Views

- `lib/yarq.lef` (`views/lef.py`): SITE yarq8t (CLASS CORE, SYMMETRY Y, 0.48 x 3.36), one MACRO per cell:
  CLASS CORE (TAP: CORE WELLTAP, FILL: CORE SPACER), SYMMETRY X Y, SITE yarq8t. PIN geometry = the Metal1
  pin shapes (8/2), named by the 8/25 label on their Metal1 net; each PORT is the whole Metal1 piece holding
  the pin shapes (a Via1's enclosure is larger than the 0.16 um square); OBS = all other Metal1, as rectangles.
  ANTENNAGATEAREA = GatPoly over Activ reached from the pin through Cont; ANTENNADIFFAREA = Activ outside
  GatPoly reached through Cont. Coordinates exact (3 decimals um), areas 4 decimals um2.
- `lib/yarq_<corner>.lib`: as above; TAP and FILL are `dont_use`/`dont_touch` (FILL `is_filler_cell`).
- `lib/yarq.v` (`views/verilog.py`): `assign` per output plus a `specify` block with one path per Liberty
  arc, polarity `+=>`/`-=>`/`=>` for positive/negative/non-unate.
- `lib/yarq.cdl` (`views/cdl.py`): `cells/*.cdl` concatenated.
- `docs/datasheets/<CELL>.md` with `img/<CELL>.png` (KLayout LayoutView render), `views/datasheet.py`.

## Checks (`tests/suites/50_views.py`)

- `lef_equal`, `verilog_equal`, `cdl_equal`, `lib_equal_<corner>`: committed file equals the one `make`
  regenerated in `build/views` in the same run, byte for byte (the Liberty is written again from its
  groups: below, "Keyed characterisation"). `planted_lib_x2` / `_past` must fail and `_inside` pass the
  comparison a full re-characterisation is judged by (`scripts/lib_regen.py`: every number within 0.5 %,
  a number just past / just inside); `planted_<view>_x2` / `_1pct` must fail and `_0p2pct` pass for a
  datasheet and `docs/compare.md`.
- `lef_pins_on_gds`: each LEF pin's rectangles equal the Metal1 piece holding the GDS 8/2 shapes of that label (XOR empty).
- `resim_<CELL>`: the cell's first arc (all its sensitising states, the worst kept) re-simulated in a fresh
  deck at slew 0.3294 ns, load 0.0648 pF, typ; cell_rise and cell_fall within 10 % of `lib/yarq_typ_1p20V_25C.lib`.
- `sta_reads_<corner>`: OpenSTA `read_liberty`, links a netlist with one instance of every logic cell,
  `report_checks -unconstrained`; any line with "warning" or "error" fails.
- `verilog_arcs_match_liberty`, `views_cover_all_cells` (LEF, 3 Liberty, Verilog, CDL, datasheet),
  `functional_typ_1p20V_25C`, `functional_slow_1p08V_125C`.
- Planted faults: `planted_lef_pin_moved` (a pin rectangle moved 0.42 um in a copy of the LEF must fail
  the pin check) and `planted_lib_delay_halved` (one cell_rise entry halved in a copy of the typ Liberty
  must fail both the 10 % re-simulation comparison and the equality check).
- `planted_functional_inverted`: `char/functional.py` from a shadow copy of the repository with
  `tests/patches/ch_functional_inverted.patch` (a deliberate test bug: each output compared with the
  inverse of its truth table; `tests/lib/patching.py`), run on INV_X1 and NAND2_X1 at typ with its decks
  and report in the suite's folder, must exit 1, report both cells FAIL with the count line `2 cells, 2
  failed`, and the `functional_<corner>` judge must fail on that report.
- Removed and garbled inputs (`input_<check>_<how>`, `tests/lib/damage.py`, copies in
  `build/test_views/inputs`): each check above run on its input removed and on a garbled copy must fail
  naming what is missing: the regenerated LEF, Verilog, CDL and compare.md removed and truncated; each
  corner's Liberty removed and with `cell_rise` changed to `cell_fall` on one line; the datasheets with a
  Liberty removed, INV_X1's group deleted, the committed sheet removed; the LEF check with the file
  removed, INV_X1's MACRO deleted, one RECT of its pin A deleted; the re-simulation against no Liberty and
  against one whose `cell_rise` of the arc is renamed; OpenSTA on a removed and a truncated Liberty; the
  Verilog arcs with the file removed and one specify line deleted; the coverage with the CDL removed and a
  MACRO deleted; each functional report removed, cut short, with INV_X1's line deleted and with NAND2_X1's
  PASS changed to FAIL. Two ngspice runs of a damaged re-simulation deck (`input_resim_deck_*`: the
  `.include` of the netlist deleted, ngspice exits 1; a delay measurement's threshold set out of reach,
  ngspice exits 0 and prints `Error: measure ...`) must stop `char/bench.py` `run` with one line naming
  the deck and its log.
