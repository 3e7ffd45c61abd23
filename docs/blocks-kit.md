# Blocks on our cells vs the kit's cells (issue 7, report only)

Same RTL (flow/blocks/cmp64_tree.v, cmp64_mod.v), same SDC (flow/blocks/comb.sdc: vclk 2.0 ns, input
transition 0.05 ns, output load 5 fF), same ORFS settings (CORE_UTILIZATION 40, PLACE_DENSITY 0.60).
**Ours**: our platform flow/platform, our cells as instantiated (build/flow/<b>/final.odb, `make blocks`).
**Kit**: stock `$FLOW_HOME/platforms/ihp-sg13g2`; our cells read as behavioural modules
(flow/kit/yarq_cells_behav.v), flattened by Yosys, ABC maps the logic onto sg13g2_* cells
(build/kitflow/<b>/final.odb). Both measured by scripts/block_timing.py: OpenRCX with the kit's
rcx_patterns.rules -> SPEF -> OpenSTA; delay = worst arrival at the output over all input paths;
power = report_power with `set_power_activity -input -activity 0.1` on vclk (500 MHz), i.e.
50 M transitions/s per input, at each corner's voltage. Detailed route DRC 0 in all four runs.

| | tree ours | tree kit | mod ours | mod kit |
|---|---|---|---|---|
| logic cells (+131 port buffers) | 128 | 279 | 138 | 272 |
| logic cell area um2 (w/o port buffers, taps) | 2876 | 2798 | 2974 | 2694 |
| core area um2 | **6774** | 6592 | **6890** | 6477 |
| t_A_LT_B typ / slow ns | **0.880** / **1.418** | 1.144 / 1.806 | **0.981** / **1.566** | 1.118 / 1.766 |
| t_A_EQU_B typ / slow ns | **0.828** / **1.324** | 1.068 / 1.687 | **0.852** / **1.356** | 1.091 / 1.721 |
| power typ / slow uW | **380.5** / 305.7 | 250.3 / 196.5 | **376.0** / 302.0 | 243.8 / 191.4 |

Ours vs kit: tree -23 % (A_LT_B) / -22 % (A_EQU_B) delay at typ, -21.5 %/-21.5 % at slow, +2.8 % core
area, +52 % power; mod -12 %/-22 % delay at typ, +6.4 % core area, +54 % power.
(Slow "power" is at 1.08 V, so it is lower than typ.) The paper's 90 nm percentages (Tanner, 50 MHz)
are context only; note its "modified" design is not faster here on our cells (0.981 vs 0.880 ns):
the byte EQ drives seven AND inputs from an X1 CMPMRG (0.16 ns) into the three-stage AND8_X1 (0.21 ns),
and the 8-input OR is three more gates, while the plain tree is CMPENC + 6 CMPMRG levels of ~0.10 ns each.

## Where ours loses, and why
- **Power (+52..54 %)**: per instance (tree, typ) CMPENC_X1 64 x 2.6 uW = 164 uW (129 uW internal),
  CMPMRG_X1 110 uW, port buffers BUF_X2 106 uW; the kit's encoder gates (xor2, nor2b, nand2b) total
  ~85 uW and its buf_1 port buffers 85 uW. Our G/EQ cells are non-inverting multi-stage cells
  (CMPENC 16 T, CMPMRG 14 T with output inverters): each input toggle moves more internal nodes than
  ABC's single-stage inverting gates. Part of the gap may be method: our internal power comes from our
  own ngspice characterisation (docs/characterisation.md), the kit's from IHP's Liberty.
- **Area (+3 % tree, +6 % mod core)**: CMPENC_X1/CMPMRG_X1 are 1.67x/1.65x their nearest kit cell
  (README), 96 TAP cells (310 um2) that the kit's tapped cells do not need, and 131 BUF_X2 port buffers
  (our minimum buffer, 9.68 vs 7.26 um2 each, +317 um2); our 3.36 um rows win back part of it.
- **Delay**: ours wins; the kit netlist is restructured by ABC (xor2 + nor4/nand4 EQ chains, slew
  0.15-0.17 ns on the nor4_2/nand4_1 nodes), not a cell-for-cell copy of the tree.

## Commands and run times (8 cores, NUM_CORES=2 per flow)
```
make kit-blocks     # both kit flows (make -j2) + block_timing.py on ours and kit -> build/reports/blocks_kit.txt
make kit-blocks -o build/flow/cmp64_tree/final.gds -o build/flow/cmp64_mod/final.gds   # measure ours as they are
python3 scripts/block_timing.py build/flow/cmp64_tree/final.odb build/flow/cmp64_mod/final.odb   # ours (CI)
python3 scripts/block_timing.py build/kitflow/cmp64_tree/final.odb --kit                         # kit Liberty
```
Kit flow: 183 s (tree) / 187 s (mod) stage sum, of which global route 45 s and detailed route
122-126 s; 231/234 s wall with both running at once. Ours: 57/58 s stage sum (detailed route 43 s).
`make kit-blocks` 240 s wall; block_timing.py 1.4 s a block (both corners), missing inputs fail with
one line (`block_timing: routed odb missing: ...`, exit 2). Not in `make`/CHECK_TARGETS.
`make kit-blocks` depends on build/flow/<b>/final.gds, so stale blocks of ours are re-run first.
