# ORFS design config for alu32 on the yarq platform (mk/flow.mk runs it); Yosys/ABC map the RTL.
export DESIGN_NAME = alu32
export DESIGN_NICKNAME = alu32
export PLATFORM = yarq
export VERILOG_FILES = $(YARQ_ROOT)/flow/blocks/alu32.v
export SDC_FILE = $(YARQ_ROOT)/flow/blocks/comb.sdc
# The outputs whose worst arrival the reports give and the tests check (scripts/yarqkit.py block_outputs).
export YARQ_OUTPUTS = Y CO
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export USE_FILL = 1
