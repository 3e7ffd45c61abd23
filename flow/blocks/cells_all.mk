# ORFS design config for cells_all on the yarq platform (mk/flow.mk runs it).
export DESIGN_NAME = cells_all
export DESIGN_NICKNAME = cells_all
export PLATFORM = yarq
export VERILOG_FILES = $(YARQ_ROOT)/flow/blocks/cells_all.v
export SDC_FILE = $(YARQ_ROOT)/flow/blocks/comb.sdc
export PLACE_DENSITY = 0.60
export PRE_FLOORPLAN_TCL = $(YARQ_ROOT)/flow/blocks/cells_all_keep.tcl
export PRE_PDN_TCL = $(YARQ_ROOT)/flow/blocks/cells_all_pdn_pre.tcl
export POST_PDN_TCL = $(YARQ_ROOT)/flow/blocks/cells_all_pdn_post.tcl
# A fixed floorplan wide enough for two TAP columns carrying the VSS and VDD straps (pdn.tcl).
export DIE_AREA = 0 0 67.2 47.04
export CORE_AREA = 4.32 6.72 62.88 40.32
export USE_FILL = 1
