# Blocks: both 64-bit comparators and an every-cell block, placed and routed on our cells

`make blocks` runs OpenROAD-flow-scripts (`$FLOW_HOME`) with our platform `flow/platform/` (site
`yarq8t`, lib/ views, TAP columns, Metal1 followpins 0.28 um) on each `flow/blocks/<b>.mk`; then
`scripts/check_block.py` runs the kit's `run_drc.py --no_density` and `run_lvs.py` (deep) on the merged
GDS, `scripts/block_timing.py` extracts with OpenRCX (kit rules) and times with OpenSTA, and
`make signoff` adds density, antenna and top-level labels (docs/signoff.md). Tests: `tests/suites/70_blocks.py`.

| block | RTL | logic cells | core um2 | kit DRC | kit LVS | Icarus vs reference |
|---|---|---|---|---|---|---|
| cmp64_tree | 64 CMPENC_X1, 63 CMPMRG_X1 (6 merge levels), NOR2 for A_GT_B | 128 (+131 port buffers, 96 TAP) | 6774 | 0 | match | 20 132 vectors, 0 mismatches |
| cmp64_mod | 8 byte trees, Y0 AND8, Y3..Y6 AND5/4/3/2, Y1/Y2/OR by ABC, YE AND8 | 138 (+131, 96 TAP) | 6890 | 0 | match | 20 132 vectors, 0 mismatches |
| cells_all | every cell of the library once (TAP/FILL by the flow) | 31 kinds | 1968 | 0 | match | all 256 inputs vs its RTL |

Equivalence is simulated (Icarus on the routed netlist with lib/yarq.v models): directed cases (equal,
one differing bit at each of the 64 positions both ways, all-0/all-1) and 20 000 random pairs, half of
them equal above a random bit; a copy with A and B swapped at one CMPENC_X1 must fail (it does).

## Delay and power after extraction (OpenRCX + OpenSTA, our Liberty; kit cells in docs/blocks-kit.md)

| block | corner | t_A_LT_B ns | t_A_EQU_B ns | power uW (activity 0.1 at 500 MHz) |
|---|---|---|---|---|
| cmp64_tree | typ 1.20 V 25 C | 0.872 | 0.801 | 352.3 |
| cmp64_tree | slow 1.08 V 125 C | 1.401 | 1.277 | 283.6 |
| cmp64_mod | typ | 0.945 | 0.817 | 347.4 |
| cmp64_mod | slow | 1.505 | 1.295 | 279.7 |

The same RTL on the kit's cells (stock platform): tree 1.144 / 1.068 ns typ, modified 1.118 / 1.091 ns
typ; ours is 15-25 % faster, 3-6 % larger in core area and about 41-42 % higher in power (docs/blocks-kit.md
says where; its table was measured with an earlier Liberty: worst side state not yet on every arc, internal
power then the worse of two side states where it is now their mean, hence its higher power). The paper's "modified" design is not faster on our cells: one X1 merge output fans out to
seven AND inputs before a three-stage AND8 and an OR. The paper's 90 nm percentages are context only.
ngspice on the extracted critical path agrees with STA within 4 % (next section).

## ngspice on the extracted critical path (typical)
`make` writes build/reports/blocks/spice.txt (scripts/block_spice.py, tests/suites/72_block_spice.py).
mos_tt, 1.2 V, 25 C; input ramps 0.05 ns 20-80 % (the Liberty's slew thresholds; linear 0-100 % ramp of
0.083 ns), 5 fF on each output, delays 50-50 % from the start port to the output port.

| block | output | start | STA ns | ngspice ns (worse edge) | ratio | rise: ngspice / STA ns | fall: ngspice / STA ns |
|---|---|---|---|---|---|---|---|
| cmp64_tree | A_LT_B | A[11] | 0.872 | 0.874 | 1.002 | 0.776 / 0.775 | 0.874 / 0.869 |
| cmp64_tree | A_EQU_B | A[63] | 0.801 | 0.782 | 0.976 | 0.782 / 0.801 | 0.647 / 0.663 |
| cmp64_mod | A_LT_B | A[63] | 0.945 | 0.915 | 0.968 | 0.915 / 0.945 | 0.864 / 0.884 |
| cmp64_mod | A_EQU_B | A[63] | 0.817 | 0.786 | 0.962 | 0.786 / 0.817 | 0.622 / 0.655 |

STA is the worst max arrival of timing.txt (typ); the rise/fall columns put each simulated output edge
next to OpenSTA's arrival for exactly that transition (`-rise_from/-fall_from` the start port,
`-through` every path pin). ngspice and STA agree within 3.8 % on every path and edge with the Liberty that
holds the worst side state on every arc (STA 1-4 % above ngspice: the CMPMRG_X1 G1->G tables now hold the
slowest state, the vector exercises one); before it, within 3.2 %.

Method: openroad (read_db, our typ Liberty, comb.sdc, `extract_parasitics` with the kit's
rcx_patterns.rules, write_spef / read_spef) gives each output's worst path. A sensitising vector pair is
searched on final.v evaluated with the cells' functions (cells/*.stick, which the Liberty functions equal): every bit pair (A[i], B[i]) and the start bit's
partner are chosen until every net of the STA path toggles with the start port (the tree's A_LT_B path
needs bit 0 at A<B, since it runs through EQ1 -> G of the first merge); ngspice must then show the output
at the logic levels before and after each edge. The deck holds the start ports' fan-out cone (every cell
reading a switching net, transitively, both outputs) as Magic-extracted
transistors (build/extract; 220 / 280 devices after the re-route), and every net's SPEF RC (R as R, ground C to ground, coupling C between the
two nets' nodes); a net whose driver is outside the cone is held at its logic value by an ideal source at
the driver pin, each input by a PWL source at its port node. One transient per block, one phase per
output; gear, the characterisation's reltol 1e-3 / trtol 0.05, 20 ps maximum step.

Runtime (one core): 17 / 26 s per block (tree / mod). The whole routed block as transistors (`--whole`,
2696 / 2750 devices) takes 225 / 245 s per block, too slow for CI, and gives 0.880 / 0.813 (tree) and
0.933 / 0.806 ns (mod; with build/extract of 16 Dec 10:00, when the cone deck gave 0.927 / 0.800: the
re-extraction of 10:17 moved mod to 0.926 / 0.796): the cone deck is within 1 % of it (0.6-1.0 % faster). The step control alone moves
a delay by up to 2 % (tree A_LT_B, whole deck: 0.880 ns at trtol 0.05, 0.890 at 1, 0.899 at 7, 0.886 at
reltol 1e-4 / trtol 7).

Band of the test, 0.90-1.10 for spice/STA (worst edge and each edge), fixed from what differs, not
from the result: the Liberty comes from the same extracted cells, ngspice, models and tolerances, so the
differences are table interpolation (our points sit in the first slew and load interval), STA's ramp
model of real inter-stage waveforms, OpenSTA's reduced wire model with grounded coupling, the worst
choice over non-unate (XNOR) arcs against one vector, and step control (2 %); the path repeats
CMPMRG_X1 up to six times, so per-stage errors add up rather than average. Planted fault: the SPEF caps
of the path net with the most capacitance (tree A_LT_B, net131 3.9 fF) multiplied by 10 give 0.992 ns,
ratio 1.145, outside the band, and the test fails as it must.

## What the blocks found (each fixed at its source: generator, LEF or platform)
- **Pin access**: in-cell Metal2 of CMPENC/CMPMRG crossed or hemmed in input pins, so the detailed
  router found no access point (DRT-0073). The generator now keeps, for every pin, one track crossing
  with a Via1, its Metal2 pad and a Metal2 stub of minimum area clear of other nets; the LEF PORT is the
  pin's whole conductor (Metal1 piece plus Metal2 joined by Via1), OBS the rest. Cost: AND3_X1,
  CMPMRGN_X1 and XNOR2_X2 grew by one site.
- **TAP checkerboard**: OpenROAD's staggered taps put two TAPs corner to corner across a row boundary,
  leaving a 0.06 um pSD neck (kit pSD.a). Taps are now columns at the same x in every row, every 28.8 um.
- **PDN vias on cells**: a Metal1-to-Metal4 via stack's 0.61 um Metal2 pad on a cell rail came 0.175 um
  from the cell's Metal2 (M2.b), and once shorted an AND5 inner net to VDD (LVS). Metal4 straps now run
  only over TAP columns (VSS and VDD on alternate columns), where no cell Metal2 exists.
- **LVS of tapless cells**: deep extraction gives every cell its NWell and substrate as pins; the block
  netlist gives each cell two body pins tied to VDD/VSS (scripts/check_block.py), the devices unchanged.

Run times on 2 cores: flow 50-100 s a block, kit DRC 55-90 s, kit LVS 8-12 s, timing 2 s.
