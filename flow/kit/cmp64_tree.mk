# ORFS design config for cmp64_tree on the stock ihp-sg13g2 platform (kit cells), made by mk/kitblocks.mk.
# Same RTL and SDC as flow/blocks/cmp64_tree.mk; our cells come in as behavioural modules (yarq_cells_behav.v),
# flattened by Yosys, and ABC maps the logic onto sg13g2_* cells. Same utilisation and density as ours.
export DESIGN_NAME = cmp64_tree
export DESIGN_NICKNAME = cmp64_tree
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(YARQ_ROOT)/flow/blocks/cmp64_tree.v $(YARQ_ROOT)/flow/kit/yarq_cells_behav.v
export SDC_FILE = $(YARQ_ROOT)/flow/blocks/comb.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
