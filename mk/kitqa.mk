# kit-qa: QA decks v1 and v2 on the kit's sg13g2_stdcell, report only (no pass mark here; docs/kit-qa.md;
# tests/suites/40_qa_v1.py runs v1 on the kit itself and compares its findings with tests/cases/pt_qa_v1_kit.txt).
# Not part of `make` (not in CHECK_TARGETS); `make kit-qa` always re-runs both and writes
#   build/reports/qa_v1_kit.txt (+ build/qa/kit/sg13g2_stdcell_qa_v1.lyrdb)
#   build/reports/qa_v2_kit.txt (+ build/kitqa/sg13g2_stdcell_qa_v2.lyrdb)
# The explicit rules below take these two files away from mk/qa.mk's pattern rule qa_%.txt.
# This file leaves make's default goal as it found it.
KIT_QA_GOAL := $(.DEFAULT_GOAL)
KIT_QA_REPORTS := $(B)/reports/qa_v1_kit.txt $(B)/reports/qa_v2_kit.txt
.PHONY: kit-qa kit-qa-force
kit-qa: $(KIT_QA_REPORTS)
	@echo "--- kit QA (report only): $(KIT_QA_REPORTS); summary in docs/kit-qa.md"
$(B)/reports/qa_v1_kit.txt: kit-qa-force decks/qa_v1.drc scripts/qa_v1.py scripts/yarqkit.py
	@mkdir -p $(B)/reports
	@t0=$$(date +%s.%N); $(PY) scripts/qa_v1.py kit > /dev/null && \
	  echo "qa_v1 kit: $@ ($$(echo "$$(date +%s.%N) - $$t0" | bc | xargs printf '%.1f') s)"
$(B)/reports/qa_v2_kit.txt: kit-qa-force decks/qa_v2.py scripts/qa_v2.py scripts/yarqkit.py
	@mkdir -p $(B)/reports $(B)/kitqa
	@t0=$$(date +%s.%N); $(PY) scripts/qa_v2.py kit > /dev/null && \
	  echo "qa_v2 kit: $@ ($$(echo "$$(date +%s.%N) - $$t0" | bc | xargs printf '%.1f') s)"
kit-qa-force: ;
.DEFAULT_GOAL := $(KIT_QA_GOAL)
