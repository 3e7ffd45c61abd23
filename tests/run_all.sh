#!/usr/bin/env bash
# Runs every suite in tests/suites (each prints PASS/FAIL lines) and ends with 'N passed, N failed'.
cd "$(dirname "$0")/.." || exit 2
PY=${PY:-/opt/eda/bin/python3}
log=build/reports/tests.log
mkdir -p build/reports
: > "$log"
start=$(date +%s)
for suite in tests/suites/*; do
  echo "== $suite" | tee -a "$log"
  case "$suite" in
    *.py) "$PY" "$suite" 2>&1 | tee -a "$log" ;;
    *.sh) bash "$suite" 2>&1 | tee -a "$log" ;;
  esac
  rc=${PIPESTATUS[0]}
  # A suite that crashes before reporting counts as a failure of its own.
  [ "$rc" -ne 0 ] && ! grep -q "^FAIL" <(sed -n "/^== ${suite//\//\\/}/,\$p" "$log") && echo "FAIL $suite: exited $rc" | tee -a "$log"
done
[ "${BUILD_RC:-0}" -ne 0 ] && echo "FAIL make all: exited $BUILD_RC (see its output above)" | tee -a "$log"
# Figures not yet met (docs/open-goals.md): printed on every run, never counted as passed or failed.
echo "== open goals (docs/open-goals.md)"
open_rows=$(grep '^| ' docs/open-goals.md | grep -v '^| goal \|^|---')
if [ -n "$open_rows" ]; then echo "$open_rows" | sed 's/^/  open: /'; else echo "  none"; fi
passed=$(grep -c '^PASS' "$log")
failed=$(grep -c '^FAIL' "$log")
echo "time $(( $(date +%s) - start )) s"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
