# ORFS design config for cmp64_mod on the yarq platform (mk/flow.mk runs it).
export DESIGN_NAME = cmp64_mod
export DESIGN_NICKNAME = cmp64_mod
export PLATFORM = yarq
export VERILOG_FILES = $(YARQ_ROOT)/flow/blocks/cmp64_mod.v
export SDC_FILE = $(YARQ_ROOT)/flow/blocks/comb.sdc
# The outputs whose worst arrival the reports give and the tests check (scripts/yarqkit.py block_outputs).
export YARQ_OUTPUTS = A_LT_B A_EQU_B
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export USE_FILL = 1
