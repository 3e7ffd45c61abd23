#!/usr/bin/env python3
"""Read a KLayout .lvsdb and print 'match' or 'mismatch: <circuits>'; exit 0 only on a match."""
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: lvs_status.py RESULT.lvsdb")
lvs = db.LayoutVsSchematic()
try:
    lvs.read(sys.argv[1])
except Exception as e:
    sys.exit(f"lvs_status: {sys.argv[1]}: cannot read ({e})")
bad = []
pairs = 0
for a, b, status, _msg in ((p.first(), p.second(), p.status(), None) for p in lvs.xref().each_circuit_pair()):
    pairs += 1
    if status not in (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning):
        bad.append(f"{a.name() if a else '-'}/{b.name() if b else '-'}={status}")
if pairs == 0:
    bad.append("no circuits compared")
print("match" if not bad else "mismatch: " + " ".join(bad))
sys.exit(0 if not bad else 1)
