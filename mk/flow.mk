# Blocks (issue 7): OpenROAD-flow-scripts on our platform (flow/platform) for every flow/blocks/<b>.mk.
# Each block's routed GDS is build/flow/<b>/final.gds and its netlist for LVS build/flow/<b>/final.cdl.
# This file leaves make's default goal as it found it.
FLOW_GOAL := $(.DEFAULT_GOAL)
FLOW_HOME ?= /opt/orfs/flow
BLOCKS := $(sort $(basename $(notdir $(wildcard flow/blocks/*.mk))))
FLOW_B := $(abspath $(B))/flow
BLOCK_GDS := $(BLOCKS:%=$(B)/flow/%/final.gds)
FLOW_VIEWS := lib/yarq.lef lib/yarq_typ_1p20V_25C.lib lib/yarq_slow_1p08V_125C.lib lib/yarq_fast_1p32V_m40C.lib lib/yarq.cdl
BLOCK_REPORTS := $(BLOCKS:%=$(B)/reports/blocks/%.txt)
CHECK_TARGETS += $(BLOCK_GDS) $(BLOCK_REPORTS)
.PHONY: blocks
blocks: $(BLOCK_GDS) $(BLOCK_REPORTS)

# Post-route delay and power after OpenRCX extraction (scripts/block_timing.py, typ and slow): every block
# whose config names the outputs to time (YARQ_OUTPUTS; cells_all's outputs are single cells and two ties).
TIMED_BLOCKS := $(sort $(basename $(notdir $(shell grep -l '^export YARQ_OUTPUTS' flow/blocks/*.mk))))
CHECK_TARGETS += $(B)/reports/blocks/timing.txt
$(B)/reports/blocks/timing.txt: $(TIMED_BLOCKS:%=$(B)/flow/%/final.gds) scripts/block_timing.py
	@mkdir -p $(@D)
	@$(PY) scripts/block_timing.py $(TIMED_BLOCKS:%=$(B)/flow/%/final.odb) > $@.tmp && mv $@.tmp $@
	@cat $@

# ngspice on the extracted critical paths (scripts/block_spice.py, typ): the fan-out cone of each worst
# path's start port as Magic-extracted transistors, every net's OpenRCX SPEF RC; docs/blocks.md.
# final.odb is written by the flow together with final.gds (the empty rule orders them).
SPICE_BLOCKS := $(TIMED_BLOCKS)
TIMED_ODB := $(TIMED_BLOCKS:%=$(B)/flow/%/final.odb)
CHECK_TARGETS += $(B)/reports/blocks/spice.txt
$(TIMED_ODB): $(B)/flow/%/final.odb: $(B)/flow/%/final.gds ;
$(B)/reports/blocks/spice.txt: $(SPICE_BLOCKS:%=$(B)/flow/%/final.odb) $(CELLS:%=$(B)/extract/%.spice) lib/yarq_typ_1p20V_25C.lib char/bench.py scripts/block_spice.py
	@$(PY) scripts/block_spice.py $(SPICE_BLOCKS) --out $@
	@cat $@

# Maintainer target: rewrite the generated sections of docs/blocks.md, docs/blocks-kit.md and the README's
# Blocks section (scripts/figures.py) from these reports, the signoff reports, build/flow/<b>/final.{v,def}
# and the committed flow/kit/blocks_kit.txt (make kit-blocks); tests/suites/36_figures.py holds them to it.
.PHONY: figures
figures: $(B)/reports/blocks/timing.txt $(B)/reports/blocks/spice.txt $(BLOCK_REPORTS) $(BLOCKS:%=$(B)/reports/signoff/%.txt) scripts/figures.py scripts/block_cells.py
	@$(PY) scripts/figures.py

# Kit DRC (--no_density) and kit LVS (deep) of each routed block; the test suite judges the report.
$(B)/reports/blocks/%.txt: $(B)/flow/%/final.gds scripts/check_block.py scripts/yarqkit.py lib/yarq.cdl
	@$(PY) scripts/check_block.py $*

$(B)/flow/yarq_cells.gds: $(GDS) scripts/merge_cells.py
	@$(PY) scripts/merge_cells.py $@ $(CELLS)

# The flow's GDS merge reads its layer map from the .lyt: point it at the kit platform's map.
$(B)/flow/sg13g2.lyt: $(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.lyt
	@mkdir -p $(@D)
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(FLOW_HOME)/platforms/ihp-sg13g2/sg13g2.map</map-file>|' $< > $@.tmp && mv $@.tmp $@

# One flow at a time per block (ORFS runs its own stages in order); logs in build/flow/<b>/logs.
$(B)/flow/%/final.gds: flow/blocks/%.mk flow/blocks/%.v $(wildcard flow/blocks/*.tcl) flow/blocks/comb.sdc $(wildcard flow/platform/*) $(FLOW_VIEWS) $(B)/flow/yarq_cells.gds $(B)/flow/sg13g2.lyt scripts/flow_block.sh
	@bash scripts/flow_block.sh $* $(FLOW_HOME) $(FLOW_B)
.DEFAULT_GOAL := $(FLOW_GOAL)
