# Block power two ways (issue 14): OpenSTA's report_power with our typical Liberty against ngspice on the
# same netlist of extracted cells under the same toggles (scripts/block_power.py; judged by
# tests/suites/74_block_power.py; docs/blocks.md).
POWER_REPORT := $(B)/reports/blocks/power.txt
CHECK_TARGETS += $(POWER_REPORT)
$(POWER_REPORT): tests/cases/power/pwr16.v lib/yarq_typ_1p20V_25C.lib lib/yarq.v flow/blocks/comb.sdc scripts/block_power.py $(CELLS:%=$(B)/extract/%.spice)
	@$(PY) scripts/block_power.py --out $@
