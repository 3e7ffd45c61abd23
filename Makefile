# Yarq: `make` builds the generator, every cell and view, and runs the decks; `make test` runs the tests.
SHELL := /bin/bash
PY ?= /opt/eda/bin/python3
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
B := build
CELLS := $(sort $(basename $(notdir $(wildcard cells/*.stick))))
GDS := $(CELLS:%=$(B)/gds/%.gds)
CELL_REPORTS := $(CELLS:%=$(B)/reports/cells/%.txt)
GEN := $(B)/gen/yarqgen
GEN_SRC := $(shell find gen -name '*.cpp' -o -name '*.h' -o -name CMakeLists.txt)
# As many jobs as the cores this process may use (nproc follows taskset); JOBS overrides. Every tool that
# runs processes of its own (characterisation, functional checks, the verification bench, the abutment
# chunks, the test suites) gets the same count; each ngspice run is single-threaded (char/bench.py).
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS) --output-sync=line
export YARQ_JOBS ?= $(JOBS)
export VERIFY_JOBS ?= $(JOBS)
export ABUT_JOBS ?= $(JOBS)
export YARQ_TEST_JOBS ?= $(JOBS)

.PHONY: all gen cells check test clean
all: check
# Each area adds its targets to CHECK_TARGETS (and rules) in its own mk/<area>.mk.
-include mk/*.mk

gen: $(GEN)
$(GEN): $(GEN_SRC)
	@command -v cmake >/dev/null || { echo "make: cmake not found"; exit 1; }
	cmake -S gen -B $(B)/gen -DCMAKE_BUILD_TYPE=Release >/dev/null
	$(MAKE) -C $(B)/gen --no-print-directory -j$(JOBS)

cells: $(GDS)
$(B)/gds/%.gds: cells/%.stick tech/yarq.tech $(GEN)
	@mkdir -p $(B)/gds
	$(GEN) --tech tech/yarq.tech --outdir $(B)/gds --dump $(B)/gds $<

# Kit DRC of every TAP | CELL | TAP in one run (the deck's set-up dominates a run on one cell), then kit LVS per cell.
$(B)/reports/cells_drc.txt: $(GDS) scripts/check_cells_drc.py scripts/assemble.py scripts/yarqkit.py
	@$(PY) scripts/check_cells_drc.py $(CELLS)

$(B)/reports/cells/%.txt: $(B)/gds/%.gds $(B)/gds/TAP.gds cells/%.cdl scripts/check_cell.py $(B)/reports/cells_drc.txt
	@$(PY) scripts/check_cell.py $*

check: $(CELL_REPORTS) $(CHECK_TARGETS)
	@cat $(CELL_REPORTS) > $(B)/reports/cells.txt
	@echo "--- kit DRC (TAP|cell|TAP, --no_density, one run: build/reports/cells_drc.txt) and LVS per cell: build/reports/cells.txt"
	@cat $(B)/reports/cells.txt

# The suites run even when a build step failed (make -k), so CI always ends with 'N passed, N failed'
# and a broken build counts as one failure of its own.
test:
	@$(MAKE) --no-print-directory -k all; BUILD_RC=$$? bash tests/run_all.sh

clean:
	rm -rf $(B)
