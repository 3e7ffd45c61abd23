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
