# Views and characterisation (issue 5): Magic extraction, ngspice characterisation at three corners,
# Liberty/LEF/Verilog/CDL, functional check. Generated views go to build/views; `make lib` copies them
# into lib/ (committed); tests/suites/50_views.py compares lib/ with build/views.
CORNERS := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C
EXTRACTED := $(CELLS:%=$(B)/extract/%.spice)
CHAR_SRC := char/bench.py char/characterise.py char/cellinfo.py
RECIPES := $(CELLS:%=cells/%.stick) $(CELLS:%=cells/%.cdl)
VIEWS := $(B)/views/yarq.lef $(B)/views/yarq.v $(B)/views/yarq.cdl $(CORNERS:%=$(B)/views/yarq_%.lib)
FUNCTIONAL := $(B)/reports/functional_typ_1p20V_25C.txt $(B)/reports/functional_slow_1p08V_125C.txt
CHECK_TARGETS += $(VIEWS) $(FUNCTIONAL)

.PHONY: views extract lib datasheets compare
views: $(VIEWS) $(FUNCTIONAL)
extract: $(EXTRACTED)

# Magic 8.3, cell placed as TAP|CELL|TAP so tapless bulks reach the rails.
$(B)/extract/%.spice: $(B)/gds/%.gds $(B)/gds/TAP.gds cells/%.cdl cells/%.stick char/extract.py char/cellinfo.py scripts/assemble.py
	@$(PY) char/extract.py $*

# One JSON per corner, always from simulation (two ngspice processes at a time).
$(B)/char/%.json: $(EXTRACTED) $(CHAR_SRC) $(RECIPES)
	@$(PY) char/characterise.py $* $@ $(CELLS)

# Corners one after the other (each already runs two ngspice processes), functional checks after them.
$(B)/char/slow_1p08V_125C.json: | $(B)/char/typ_1p20V_25C.json
$(B)/char/fast_1p32V_m40C.json: | $(B)/char/slow_1p08V_125C.json
$(FUNCTIONAL): | $(B)/char/fast_1p32V_m40C.json

# max_capacitance of every corner's file comes from the slowest corner (LIMIT_CORNER).
LIMIT_CORNER := slow_1p08V_125C
$(B)/views/yarq_%.lib: $(B)/char/%.json $(B)/char/$(LIMIT_CORNER).json char/liberty.py $(GDS)
	@$(PY) char/liberty.py $< $(B)/char/$(LIMIT_CORNER).json $@

$(B)/views/yarq.lef: $(GDS) $(RECIPES) views/lef.py char/cellinfo.py tech/yarq.tech
	@$(PY) views/lef.py $@ $(CELLS)

$(B)/views/yarq.v: $(RECIPES) views/verilog.py char/cellinfo.py
	@$(PY) views/verilog.py $@ $(CELLS)

$(B)/views/yarq.cdl: $(RECIPES) views/cdl.py
	@$(PY) views/cdl.py $@ $(CELLS)

# The report lists PASS/FAIL per cell; the test suite judges it. No report = the run itself failed.
$(B)/reports/functional_%.txt: $(EXTRACTED) char/functional.py $(CHAR_SRC) $(RECIPES)
	@rm -f $@
	@$(PY) char/functional.py $* $@ $(CELLS) >/dev/null || test -s $@

# Maintainer targets: refresh the committed views and documents from build/.
lib: $(VIEWS)
	@mkdir -p lib
	cp $(VIEWS) lib/

datasheets: $(CORNERS:%=$(B)/char/%.json) $(GDS) views/datasheet.py
	@$(PY) views/datasheet.py $(CORNERS:%=$(B)/char/%.json) docs/datasheets $(CELLS)

# docs/compare.md: ours read from the committed typical Liberty, the kit's cells simulated with our bench
# and set beside the kit's own Liberty (char/compare.py); areas from our GDS and the kit's LEF.
COMPARE_SRC := lib/yarq_typ_1p20V_25C.lib $(GDS) $(RECIPES) char/compare.py char/libparse.py char/liberty.py $(CHAR_SRC)
compare: $(COMPARE_SRC)
	@$(PY) char/compare.py docs/compare.md $(CELLS)

# The kit comparison rebuilt in build/ on every run; tests/suites/50_views.py holds docs/compare.md to it.
CHECK_TARGETS += $(B)/reports/compare.md
$(B)/reports/compare.md: $(COMPARE_SRC)
	@mkdir -p $(B)/reports
	@$(PY) char/compare.py $@ $(CELLS)
