# QA deck v2 (decks/qa_v2.py): the library views against each other -- lib/yarq.lef against every
# build/gds/<CELL>.gds, the three Liberty corners against lib/yarq.v. Writes build/reports/qa_v2.txt
# (one line a cell 'CELL qa2=<items> <rule:count...>', a TOTAL and a CHECKED line, a NOT_EVALUATED line for
# each thing the deck met but did not evaluate) and qa_v2.lyrdb.
# lib/ is committed (views.mk: make lib); a missing view fails this target with a line naming the file.
# This file leaves make's default goal as it found it.
QA_V2_REPORT := $(B)/reports/qa_v2.txt
QA_V2_VIEWS := lib/yarq.lef lib/yarq_typ_1p20V_25C.lib lib/yarq_slow_1p08V_125C.lib lib/yarq_fast_1p32V_m40C.lib lib/yarq.v
CHECK_TARGETS += $(QA_V2_REPORT)
QA_V2_GOAL := $(.DEFAULT_GOAL)
$(QA_V2_REPORT): $(GDS) $(wildcard $(QA_V2_VIEWS)) decks/qa_v2.py scripts/qa_v2.py scripts/yarqkit.py
	@$(PY) scripts/qa_v2.py lib $(CELLS)
	@echo "--- QA deck v2: $@"
.DEFAULT_GOAL := $(QA_V2_GOAL)
