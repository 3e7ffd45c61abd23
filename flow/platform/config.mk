# OpenROAD-flow-scripts platform "yarq": our cells on our 3.36 um site, on the kit's ihp-sg13g2 technology.
# The kit platform's files are used where they lie (KIT_PLATFORM); nothing of it is copied here.
# YARQ_ROOT (the repository) and YARQ_BUILD (its build/flow) come from mk/flow.mk.
export PROCESS = ihp-sg13g2
KIT_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2

export TECH_LEF = $(KIT_PLATFORM)/lef/sg13g2_tech.lef
export SC_LEF = $(YARQ_ROOT)/lib/yarq.lef
export TYP_LIB_FILES = $(YARQ_ROOT)/lib/yarq_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(YARQ_ROOT)/lib/yarq_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(YARQ_ROOT)/lib/yarq_fast_1p32V_m40C.lib
export LIB_FILES = $(TYP_LIB_FILES)
export GDS_FILES = $(YARQ_BUILD)/yarq_cells.gds
export CDL_FILE = $(YARQ_ROOT)/lib/yarq.cdl

# Cells without logic are not synthesis targets; TAP and FILL are placed by tapcell and filler insertion.
export DONT_USE_CELLS = TAP FILL1 FILL2 FILL4 TIEHI TIELO
export FILL_CELLS = FILL1 FILL2 FILL4
export TAP_CELL_NAME = TAP

export TIEHI_CELL_AND_PORT = TIEHI HI
export TIELO_CELL_AND_PORT = TIELO LO
export MIN_BUF_CELL_AND_PORTS = BUF_X1 A X
export ABC_DRIVER_CELL = BUF_X2
export ABC_LOAD_IN_FF = 4.0
# No sequential cells yet: the latch and clock-gate maps are empty modules of ours.
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v

export MATCH_CELL_FOOTPRINT = 1
export PLACE_SITE = yarq8t
export IO_PLACER_V ?= Metal2
export IO_PLACER_H ?= Metal3
export CORE_MARGIN ?= 4.0
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export PLACE_DENSITY ?= 0.60

export MIN_ROUTING_LAYER ?= Metal2
export MAX_ROUTING_LAYER ?= Metal5
export FASTROUTE_TCL ?= $(KIT_PLATFORM)/fastroute.tcl
export RCX_RULES = $(KIT_PLATFORM)/rcx_patterns.rules
# The GDS merge takes its layer map from the .lyt; mk/flow.mk writes a copy with an absolute map path.
export KLAYOUT_TECH_FILE = $(YARQ_BUILD)/sg13g2.lyt
export KLAYOUT_DRC_FILE = $(KIT_PLATFORM)/drc/sg13g2_minimal.lydrc
export FILL_CONFIG = $(KIT_PLATFORM)/fill.json

export PWR_NETS_VOLTAGES ?= VDD 1.2
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= Metal1
