#!/usr/bin/env python3
"""Independent verification bench for the committed Liberty files (docs/verify.md).

Every cell, arc and sensitising side state at the first, middle and last diagonal table point of
lib/yarq_<corner>.lib, re-simulated at each corner on build/extract/<CELL>.spice with the bench's own decks
(tests/verify; nothing from char/ or views/), compared with the file: delays, transitions, internal energy,
pin capacitance, leakage, timing_sense and the set of arcs, max_transition / max_capacitance, corner order.
Prints one PASS/FAIL line per cell and corner, the cell list of each file, the cross-file checks, a summary
of bench/Liberty ratios, one line per planted fault (damaged copies of the Liberty text judged against the
same simulations) and one line per removed or garbled input (input_verify_*: each check on a damaged copy
of its input, in build/verify/inputs, must fail naming what is missing).
Needs `make` first (build/extract). VERIFY_JOBS: ngspice processes at a time (default 2).
"""
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "tests", "verify"))
import run  # noqa: E402

if __name__ == "__main__":
    sys.exit(run.main(sys.argv[1:]))
