# Kit LVS (deep) on two abutment rows (docs/abutment.md): every cell as R0 and MY in a normal row and as
# MX and R180 in the flipped row above it, TAPs within tap_max_pitch_nm, against a netlist written from the
# placement list and cells/*.cdl. tests/suites/27_abut_lvs.py judges the report; the cases that must
# fail the kit's LVS are built and run there.
# This file leaves make's default goal as it found it.
ABUT_GOAL := $(.DEFAULT_GOAL)
ABUT_LVS_REPORT := $(B)/reports/abut_lvs.txt
CHECK_TARGETS += $(ABUT_LVS_REPORT)
.PHONY: abut-lvs
abut-lvs: $(ABUT_LVS_REPORT)

$(ABUT_LVS_REPORT): $(GDS) $(CELLS:%=cells/%.cdl) scripts/abut_lvs.py scripts/abut_array.py scripts/check_block.py scripts/yarqkit.py tech/yarq.tech
	@$(PY) scripts/abut_lvs.py $(CELLS)
# Kit DRC (full deck, --no_density) on the all-pairs abutment array (scripts/abut_array.py,
# scripts/check_abut.py): every ordered pair side by side in R0/MY and MX/R180, every pair across both
# shared rails at every site offset; tests/suites/26_abut.py judges the report. A chunk whose kit run
# does not end with a verdict: the report is written with drc=failed and the reason, and the step fails.
ABUT_DRC_REPORT := $(B)/reports/abut.txt
CHECK_TARGETS += $(ABUT_DRC_REPORT)
.PHONY: abut
abut: $(ABUT_DRC_REPORT) $(ABUT_LVS_REPORT)
$(ABUT_DRC_REPORT): $(GDS) scripts/abut_array.py scripts/check_abut.py scripts/yarqkit.py tech/yarq.tech
	@$(PY) scripts/check_abut.py $(CELLS)
.DEFAULT_GOAL := $(ABUT_GOAL)
