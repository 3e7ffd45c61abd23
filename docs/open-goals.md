# Open goals

Figures not yet met. `make test` (and so CI) prints this list; no release is cut while it holds a row.
Each row: the goal, where its figure is measured, the issue that owns it.

| goal | where it is measured | owner |
|---|---|---|
