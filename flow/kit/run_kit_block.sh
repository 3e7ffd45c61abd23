#!/usr/bin/env bash
# Runs OpenROAD-flow-scripts for one block on the stock ihp-sg13g2 platform (kit cells):
#   run_kit_block.sh BLOCK FLOW_HOME KITFLOW_BUILD
# Leaves KITFLOW_BUILD/BLOCK/{final.odb,final.v,final.sdc,flow.log,flow_time.txt}; on failure prints
# one line with the block name and the flow log's first error.
set -u -o pipefail
block=$1 flow_home=$2 kb=$3
root=$(cd "$(dirname "$0")/../.." && pwd)
work=$kb/$block
[ -d "$flow_home/platforms/ihp-sg13g2" ] || { echo "kit_block: $flow_home/platforms/ihp-sg13g2: not found"; exit 1; }
[ -f "$root/flow/kit/$block.mk" ] || { echo "kit_block: flow/kit/$block.mk: no design config"; exit 1; }
rm -rf "$work"; mkdir -p "$work"
start=$(date +%s)
export YARQ_ROOT=$root WORK_HOME=$work DESIGN_CONFIG=$root/flow/kit/$block.mk
export NUM_CORES=${NUM_CORES:-2}
# The outer make's flags (-j, -o, --output-sync) must not reach the ORFS make.
if ! env -u MAKEFLAGS -u MFLAGS -u MAKEOVERRIDES -u MAKELEVEL make -C "$flow_home" DESIGN_CONFIG="$DESIGN_CONFIG" WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
  echo "kit_block: $block: ORFS failed: $(grep -m1 -E 'ERROR|Error' "$work/flow.log" || tail -1 "$work/flow.log") (log $work/flow.log)"
  exit 1
fi
res=$work/results/ihp-sg13g2/$block/base
for f in 6_final.odb 6_final.v 6_final.sdc; do
  [ -s "$res/$f" ] || { echo "kit_block: $block: $res/$f missing after the flow"; exit 1; }
done
cp "$res/6_final.v" "$work/final.v"; cp "$res/6_final.sdc" "$work/final.sdc"
cp "$res/6_final.odb" "$work/final.odb.tmp" && mv "$work/final.odb.tmp" "$work/final.odb"
echo "$block flow_s=$(( $(date +%s) - start ))" | tee "$work/flow_time.txt"
