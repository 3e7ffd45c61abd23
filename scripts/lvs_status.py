#!/usr/bin/env python3
"""Read a KLayout .lvsdb and print 'match' or 'mismatch: <what the cross-reference names>'; exit 0 only on a
match. A file that does not read or pairs no circuit is a failure (exit 1 with one line), never a match.
The kit's verdict also depends on its strict port check, which the .lvsdb records only as pin pairs:
yarqkit.lvs_mismatches names those too."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import yarqkit as yk  # noqa: E402

if len(sys.argv) != 2:
    sys.exit("usage: lvs_status.py RESULT.lvsdb")
try:
    bad = yk.lvs_mismatches(sys.argv[1])
except yk.KitRunError as e:
    sys.exit(f"lvs_status: {e}")
print("match" if not bad else "mismatch: " + "; ".join(bad))
sys.exit(0 if not bad else 1)
