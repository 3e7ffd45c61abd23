# QA deck v1 (decks/qa_v1.drc) on TAP | CELL | TAP for every cell and on the abutment array:
# build/reports/qa_v1.txt, one line a cell 'CELL qa=<items> <rule:count...> qa_s=<t>'.
# A pattern rule, so that this file (included before 'all:') does not set the default goal.
QA_V1_REPORT := $(B)/reports/qa_v1.txt
CHECK_TARGETS += $(QA_V1_REPORT)
$(B)/reports/qa_%.txt: $(GDS) decks/qa_%.drc tech/yarq.tech scripts/qa_%.py scripts/assemble.py scripts/yarqkit.py
	@$(PY) scripts/qa_$*.py cells $(CELLS)
	@echo "--- QA deck $*: $@"
