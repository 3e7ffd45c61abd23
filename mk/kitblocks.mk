# kit-blocks (issue 7): the same comparator RTL through the stock ihp-sg13g2 platform of
# OpenROAD-flow-scripts on the kit's own cells (flow/kit/<b>.mk; our cells as behavioural modules in
# flow/kit/yarq_cells_behav.v, flattened, mapped by ABC), then scripts/block_timing.py (OpenRCX + OpenSTA,
# typ and slow, power at input activity 0.1) and scripts/block_cells.py (logic cells and port buffers of
# final.v) on each kit run. Writes build/kitflow/<b>/final.odb and the committed report
# flow/kit/blocks_kit.txt, the one source of the kit's numbers in docs/blocks-kit.md, docs/blocks.md and the
# README (scripts/figures.py; ours come from build/reports/blocks/timing.txt). Not part of `make` (not in
# CHECK_TARGETS). This file leaves make's default goal as it found it.
KIT_BLOCKS_GOAL := $(.DEFAULT_GOAL)
FLOW_HOME ?= /opt/orfs/flow
KIT_BLOCKS := $(sort $(basename $(notdir $(wildcard flow/kit/*.mk))))
KIT_BLOCK_ODB := $(KIT_BLOCKS:%=$(B)/kitflow/%/final.odb)
KIT_BLOCKS_REPORT := flow/kit/blocks_kit.txt
KIT_CELLS_LEF := $(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
KIT_CELLS_CDL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl
.PHONY: kit-blocks
kit-blocks: $(KIT_BLOCKS_REPORT)
	@cat $(KIT_BLOCKS_REPORT)

$(B)/kitflow/%/final.odb: flow/kit/%.mk flow/blocks/%.v flow/kit/yarq_cells_behav.v flow/blocks/comb.sdc flow/kit/run_kit_block.sh
	@bash flow/kit/run_kit_block.sh $* $(FLOW_HOME) $(abspath $(B))/kitflow

# Kit side only: our blocks are measured by `make` (build/reports/blocks/timing.txt, mk/flow.mk).
$(KIT_BLOCKS_REPORT): $(KIT_BLOCK_ODB) scripts/block_timing.py scripts/block_cells.py
	@{ echo "# Kit-cell blocks, written by make kit-blocks (mk/kitblocks.mk); the source of the kit's block figures."; \
	   for b in $(KIT_BLOCKS); do \
	     $(PY) scripts/block_timing.py $(B)/kitflow/$$b/final.odb --kit --name $$b-kit || exit 1; \
	     $(PY) scripts/block_cells.py $(B)/kitflow/$$b/final.v $(KIT_CELLS_LEF) --cdl $(KIT_CELLS_CDL) --name $$b-kit --kinds || exit 1; \
	     sed "s/^$$b /$$b-kit /" $(B)/kitflow/$$b/flow_time.txt || exit 1; \
	   done; } > $@.tmp && mv $@.tmp $@ || { cat $@.tmp; rm -f $@.tmp; exit 1; }
.DEFAULT_GOAL := $(KIT_BLOCKS_GOAL)
