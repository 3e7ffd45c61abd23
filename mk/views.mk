# Views and characterisation: Magic extraction, ngspice characterisation at three corners keyed
# by its inputs, Liberty/LEF/Verilog/CDL, functional check. Generated views go to build/views; `make lib` copies them
# into lib/ (committed); tests/suites/50_views.py compares lib/ with build/views.
# Corners and the limit corner as char/settings.py names them (the one place they are typed).
CHAR_SETTING = $(shell $(PY) -c 'import sys; sys.path.insert(0, "char"); import settings; print($(1))')
CORNERS := $(call CHAR_SETTING," ".join(settings.CORNERS))
LIMIT_CORNER := $(call CHAR_SETTING,settings.LIMIT_CORNER)
EXTRACTED := $(CELLS:%=$(B)/extract/%.spice)
CHAR_SRC := char/bench.py char/characterise.py char/cellinfo.py char/liberty.py char/settings.py
RECIPES := $(CELLS:%=cells/%.stick) $(CELLS:%=cells/%.cdl)
VIEWS := $(B)/views/yarq.lef $(B)/views/yarq.v $(B)/views/yarq.cdl $(CORNERS:%=$(B)/views/yarq_%.lib)
# The functional check runs at the typical corner (the first) and the slow one (the limit corner).
FUNCTIONAL := $(B)/reports/functional_$(firstword $(CORNERS)).txt $(B)/reports/functional_$(LIMIT_CORNER).txt
CHECK_TARGETS += $(VIEWS) $(FUNCTIONAL)

.PHONY: views extract lib datasheets compare recharacterise FORCE
views: $(VIEWS) $(FUNCTIONAL)
extract: $(EXTRACTED)

# Magic 8.3, cell placed as TAP|CELL|TAP so tapless bulks reach the rails.
$(B)/extract/%.spice: $(B)/gds/%.gds $(B)/gds/TAP.gds cells/%.cdl cells/%.stick char/extract.py char/cellinfo.py scripts/assemble.py
	@$(PY) char/extract.py $*

# Characterisation keyed by its inputs (char/keys.py): the plan lists the cells whose committed
# group in lib/yarq_<corner>.lib has a missing or different key (or was edited), with their new keys; it
# is recomputed on every run and rewritten only when its cells or keys change (not for a new reason alone),
# so a corner's ngspice runs again exactly when its list does. `make recharacterise` (CHAR_ALL=--all)
# lists every cell; the `make lib` after it finds the same cells with the same keys and runs nothing.
CHAR_ALL ?=
$(B)/char/plan_%.txt: $(EXTRACTED) $(GDS) $(RECIPES) char/keys.py $(CHAR_SRC) FORCE
	@$(PY) char/keys.py plan $* $@ $(CHAR_ALL)

# Plans are kept between runs (make would delete them as intermediate files).
.SECONDARY: $(CORNERS:%=$(B)/char/plan_%.txt)

# One JSON per corner holding the planned cells only (none: no ngspice run).
$(B)/char/%.json: $(B)/char/plan_%.txt
	@$(PY) char/characterise.py $* $@ --plan $<

# Corners one after the other in settings order (each already runs YARQ_JOBS ngspice processes): each
# corner's JSON waits for the one before it. The functional checks do not wait for them: with every key
# current the corners run nothing, and the checks would otherwise start last (measured in CI).
CORNER_PAIRS := $(join $(wordlist 2,99,$(CORNERS)),$(addprefix :,$(CORNERS)))
$(foreach p,$(filter-out :%,$(CORNER_PAIRS)),$(eval $(B)/char/$(firstword $(subst :, ,$(p))).json: | $(B)/char/$(lastword $(subst :, ,$(p))).json))

# Each corner's file: the planned cells' new groups, every other group kept from lib/ (char/liberty.py);
# max_capacitance of every corner's file comes from the slowest corner (settings.LIMIT_CORNER).
$(B)/views/yarq_%.lib: $(B)/char/%.json $(B)/char/$(LIMIT_CORNER).json char/liberty.py char/keys.py $(GDS) $(wildcard lib/yarq_*.lib)
	@$(PY) char/liberty.py $* $< $(B)/char/$(LIMIT_CORNER).json $@

# Every cell at every corner from nothing: when the characteriser, its settings or the kit models change
# every key changes anyway; this also re-runs cells whose keys are current. `make lib` then commits.
recharacterise:
	@rm -f $(CORNERS:%=$(B)/char/%.json) $(CORNERS:%=$(B)/char/plan_%.txt)
	@$(MAKE) --no-print-directory CHAR_ALL=--all views

$(B)/views/yarq.lef: $(GDS) $(RECIPES) views/lef.py char/cellinfo.py tech/yarq.tech
	@$(PY) views/lef.py $@ $(CELLS)

$(B)/views/yarq.v: $(RECIPES) views/verilog.py char/cellinfo.py
	@$(PY) views/verilog.py $@ $(CELLS)

$(B)/views/yarq.cdl: $(RECIPES) views/cdl.py
	@$(PY) views/cdl.py $@ $(CELLS)

# The report lists PASS/FAIL per cell and ends with a count line; tests/suites/50_views.py judges it. A run
# with a failing cell fails make and its report is moved to functional_<corner>.failed.txt (so the next
# make runs it again and the suite finds no report); a run that cannot finish writes none.
$(B)/reports/functional_%.txt: $(EXTRACTED) char/functional.py $(CHAR_SRC) $(RECIPES)
	@rm -f $@ $(@:.txt=.failed.txt)
	@$(PY) char/functional.py $* $@ --work $(B)/char/functional $(CELLS) >/dev/null || { test ! -e $@ || mv $@ $(@:.txt=.failed.txt); \
	  echo "make: functional check at $* failed (report: $(@:.txt=.failed.txt), or none if the run stopped)"; exit 1; }

# Maintainer targets: refresh the committed views and documents from build/.
lib: $(VIEWS)
	@mkdir -p lib
	cp $(VIEWS) lib/

datasheets: $(CORNERS:%=$(B)/views/yarq_%.lib) $(GDS) views/datasheet.py
	@$(PY) views/datasheet.py $(CORNERS:%=$(B)/views/yarq_%.lib) docs/datasheets $(CELLS)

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
