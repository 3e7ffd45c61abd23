#!/usr/bin/env python3
"""Print the violation count per rule in a KLayout report database: 'RULE COUNT' lines, then 'total N'.
A report that does not read or lists no rule is a failure (exit 1 with one line), not zero errors."""
import sys
from collections import Counter

import klayout.rdb as rdb

if len(sys.argv) != 2:
    sys.exit("usage: rdb_count.py REPORT.lyrdb")
db = rdb.ReportDatabase("")
try:
    db.load(sys.argv[1])
except Exception as e:  # a truncated report is a failure, not zero errors
    sys.exit(f"rdb_count: {sys.argv[1]}: cannot read ({e})")
if not list(db.each_category()):
    sys.exit(f"rdb_count: {sys.argv[1]}: lists no rule")
counts = Counter(db.category_by_id(item.category_id()).name() for item in db.each_item())
for rule, n in sorted(counts.items()):
    print(rule, n)
print("total", sum(counts.values()))
