# Sign-off: the kit's density and antenna checks and our top-level label deck on every routed block
# (flow/blocks/*.mk, as mk/flow.mk). Writes build/reports/signoff/<b>.txt (scripts/signoff.py, one line a
# check); `make signoff` prints them and fails on a missing or unparsed antenna or labels line and on any
# antenna or label item. Density (the block as routed, and a copy filled by the kit's filler inside a
# chip frame) is printed as NOTE lines and judges nothing (docs/signoff.md, "Density").
# The reports are in CHECK_TARGETS, so `make` and `make test` run them.
# This file leaves make's default goal as it found it.
SIGNOFF_GOAL := $(.DEFAULT_GOAL)
SIGNOFF_BLOCKS := $(sort $(basename $(notdir $(wildcard flow/blocks/*.mk))))
SIGNOFF_REPORTS := $(SIGNOFF_BLOCKS:%=$(B)/reports/signoff/%.txt)
CHECK_TARGETS += $(SIGNOFF_REPORTS)
.PHONY: signoff
signoff: $(SIGNOFF_REPORTS)
	@$(PY) scripts/signoff.py --summary $(SIGNOFF_BLOCKS)

$(B)/reports/signoff/%.txt: $(B)/flow/%/final.gds decks/toplabels.drc scripts/signoff.py scripts/yarqkit.py
	@$(PY) scripts/signoff.py $* > /dev/null
.DEFAULT_GOAL := $(SIGNOFF_GOAL)
