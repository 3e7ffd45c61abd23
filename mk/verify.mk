# Independent verification bench (docs/verify.md): every arc and side state of the committed Liberty
# files re-simulated at three table points per corner on build/extract (which `make` builds) with the
# bench's own decks in tests/verify, then compared; `make test` runs the same suite (tests/suites/55_verify.py).
# No prerequisites: `make verify` judges lib/ and build/extract as they are and rebuilds nothing.
# This file leaves make's default goal as it found it.
VERIFY_GOAL := $(.DEFAULT_GOAL)
.PHONY: verify
verify:
	@$(PY) tests/suites/55_verify.py
.DEFAULT_GOAL := $(VERIFY_GOAL)

# Characterisation benchmark (issue 16, scripts/bench_char.py): the characteriser of BENCH_BASE (the commit
# before issue 16's work) and the current one on five cells, side by side; prints the CPU ratio and
# every number compared at the regeneration tolerance. Needs build/extract (make). Not part of make test.
BENCH_BASE ?= 8554d7e
.PHONY: bench-char
bench-char:
	@$(PY) scripts/bench_char.py $(BENCH_BASE)
.DEFAULT_GOAL := $(VERIFY_GOAL)
