# kit-blocks (issue 7): the same comparator RTL through the stock ihp-sg13g2 platform of
# OpenROAD-flow-scripts on the kit's own cells (flow/kit/<b>.mk; our cells as behavioural modules in
# flow/kit/yarq_cells_behav.v, flattened, mapped by ABC), then scripts/block_timing.py (OpenRCX + OpenSTA,
# typ and slow, power at input activity 0.1) on both the kit run and our routed block (build/flow/<b>).
# Writes build/kitflow/<b>/final.odb and build/reports/blocks_kit.txt; summary in docs/blocks-kit.md.
# Not part of `make` (not in CHECK_TARGETS). This file leaves make's default goal as it found it.
KIT_BLOCKS_GOAL := $(.DEFAULT_GOAL)
FLOW_HOME ?= /opt/orfs/flow
KIT_BLOCKS := $(sort $(basename $(notdir $(wildcard flow/kit/*.mk))))
KIT_BLOCK_ODB := $(KIT_BLOCKS:%=$(B)/kitflow/%/final.odb)
KIT_BLOCKS_REPORT := $(B)/reports/blocks_kit.txt
.PHONY: kit-blocks
kit-blocks: $(KIT_BLOCKS_REPORT)
	@cat $(KIT_BLOCKS_REPORT)

$(B)/kitflow/%/final.odb: flow/kit/%.mk flow/blocks/%.v flow/kit/yarq_cells_behav.v flow/blocks/comb.sdc flow/kit/run_kit_block.sh
	@bash flow/kit/run_kit_block.sh $* $(FLOW_HOME) $(abspath $(B))/kitflow

# Ours: the routed blocks of mk/flow.mk (final.gds is made together with final.odb).
$(KIT_BLOCKS_REPORT): $(KIT_BLOCK_ODB) $(KIT_BLOCKS:%=$(B)/flow/%/final.gds) scripts/block_timing.py
	@mkdir -p $(@D)
	@{ for b in $(KIT_BLOCKS); do \
	     $(PY) scripts/block_timing.py $(B)/flow/$$b/final.odb --name $$b-yarq || exit 1; \
	     $(PY) scripts/block_timing.py $(B)/kitflow/$$b/final.odb --kit --name $$b-kit || exit 1; \
	   done; } > $@.tmp && mv $@.tmp $@ || { cat $@.tmp; rm -f $@.tmp; exit 1; }
.DEFAULT_GOAL := $(KIT_BLOCKS_GOAL)
