# ORFS design config for alu32 on the stock ihp-sg13g2 platform (kit cells), made by mk/kitblocks.mk.
# Same RTL, SDC, utilisation and density as flow/blocks/alu32.mk.
export DESIGN_NAME = alu32
export DESIGN_NICKNAME = alu32
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(YARQ_ROOT)/flow/blocks/alu32.v
export SDC_FILE = $(YARQ_ROOT)/flow/blocks/comb.sdc
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
