#!/usr/bin/env python3
"""README's area table equals the one made from the GDS of this build; its limits table equals the one
made from the committed slow-corner Liberty."""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import area_table  # noqa: E402
import limits_table  # noqa: E402
import yarqkit as yk  # noqa: E402

text = open(os.path.join(yk.ROOT, "README.md")).read()
m = re.search(r"<!-- area-table[^>]*-->\n(.*?)\n<!-- /area-table -->", text, re.S)
yk.say(bool(m) and m.group(1).strip() == area_table.table().strip(), "README area table matches the built cells",
       "regenerate with scripts/area_table.py")
m = re.search(r"<!-- limits-table[^>]*-->\n(.*?)\n<!-- /limits-table -->", text, re.S)
try:
    want = limits_table.table().strip()
except (OSError, ValueError, IndexError) as e:
    want = f"unreadable: {e}"
yk.say(bool(m) and m.group(1).strip() == want, "README limits table matches lib/yarq_slow_1p08V_125C.lib",
       "regenerate with scripts/limits_table.py")
