#!/usr/bin/env bash
# Runs every suite in tests/suites (each prints PASS/FAIL lines) and ends with 'N passed, N failed'.
# Suites are independent (each has its own work folder under build/): YARQ_TEST_JOBS of them run at once
# (default: nproc, the cores this process may use); each suite's output is printed whole, in suite order, as it completes.
cd "$(dirname "$0")/.." || exit 2
PY=${PY:-/opt/eda/bin/python3}
JOBS=${YARQ_TEST_JOBS:-$(nproc)}
log=build/reports/tests.log
out=build/reports/tests
mkdir -p build/reports
rm -rf "$out"; mkdir -p "$out"
: > "$log"
start=$(date +%s)
shopt -s nullglob
suites=()
for f in tests/suites/*; do [ -f "$f" ] && suites+=("$f"); done  # folders (a __pycache__) are no suites
[ ${#suites[@]} -eq 0 ] && echo "FAIL tests/suites: no suite to run" | tee -a "$log"
# Launch order: the longest suites first (wall times of the last CI run), so that no long suite starts
# last and runs alone on one core; the rest in name order. Output is still printed in name order.
long_first=(tests/suites/55_verify.py tests/suites/40_qa_v1.py tests/suites/45_qa_v2.py tests/suites/25_faults.py
            tests/suites/75_signoff.py tests/suites/26_abut.py)
launch=()
for suite in "${long_first[@]}"; do [ -e "$suite" ] && launch+=("$suite"); done
for suite in "${suites[@]}"; do [[ " ${launch[*]} " == *" $suite "* ]] || launch+=("$suite"); done

run_suite() {
  local suite=$1 name t0
  name=$(basename "$suite")
  t0=$(date +%s)
  case "$suite" in
    *.py) "$PY" "$suite" > "$out/$name.out" 2>&1 ;;
    *.sh) bash "$suite" > "$out/$name.out" 2>&1 ;;
    *) echo "FAIL $suite: not a suite (tests/suites holds *.py and *.sh)" > "$out/$name.out"; false ;;
  esac
  echo "$? $(( $(date +%s) - t0 ))" > "$out/$name.rc.tmp" && mv "$out/$name.rc.tmp" "$out/$name.rc"
}

(
  for suite in "${launch[@]}"; do
    while [ "$(jobs -rp | wc -l)" -ge "$JOBS" ]; do wait -n; done
    run_suite "$suite" &
  done
  wait
) &
launcher=$!

for suite in "${suites[@]}"; do
  name=$(basename "$suite")
  # Waits for this suite's end (its rc file), however long it runs: no time limit decides a result.
  while [ ! -f "$out/$name.rc" ]; do
    kill -0 "$launcher" 2>/dev/null || [ -f "$out/$name.rc" ] || { echo "0 0" > "$out/$name.rc"; echo "FAIL $suite: never ran" > "$out/$name.out"; }
    sleep 1
  done
  read -r rc secs < "$out/$name.rc"
  { echo "== $suite (${secs} s)"; cat "$out/$name.out"; } | tee -a "$log"
  # A suite that exits non-zero without a FAIL line (a crash, a missing tool) is a failure of its own, and
  # so is a suite that reports nothing: a suite that proved nothing never passes by silence.
  if [ "$rc" -ne 0 ] && ! grep -q "^FAIL" "$out/$name.out"; then
    echo "FAIL $suite: exited $rc" | tee -a "$log"
  elif ! grep -q "^PASS\|^FAIL" "$out/$name.out"; then
    echo "FAIL $suite: printed no PASS or FAIL line" | tee -a "$log"
  fi
done
wait "$launcher"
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
