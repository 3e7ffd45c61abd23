#!/usr/bin/env bash
# Runs OpenROAD-flow-scripts for one block on the yarq platform:  flow_block.sh BLOCK FLOW_HOME FLOW_BUILD
# Leaves build/flow/BLOCK/{final.gds,final.v,final.cdl,final.odb,final.sdc,flow.log}; on failure removes
# final.gds and prints the flow log's last error line with the block name.
set -u -o pipefail
block=$1 flow_home=$2 fb=$3
root=$(cd "$(dirname "$0")/.." && pwd)
work=$fb/$block
# A fresh work tree: ORFS does not track LEF/Liberty changes in its stage dependencies.
rm -rf "$work"; mkdir -p "$work"
rm -f "$work/final.gds"
[ -d "$flow_home" ] || { echo "flow_block: $flow_home: OpenROAD-flow-scripts not found"; exit 1; }
start=$(date +%s)
export YARQ_ROOT=$root YARQ_BUILD=$fb PLATFORM_DIR=$root/flow/platform WORK_HOME=$work
export DESIGN_CONFIG=$root/flow/blocks/$block.mk
export NUM_CORES=${NUM_CORES:-2}
# ORFS is its own make: the outer make's jobserver and -j must not leak into it (it then looks for
# stage files out of order: "No rule to make target .../2_1_floorplan.sdc").
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES
if ! make -C "$flow_home" DESIGN_CONFIG="$DESIGN_CONFIG" WORK_HOME="$work" PLATFORM_DIR="$PLATFORM_DIR" \
     finish > "$work/flow.log" 2>&1; then
  echo "flow_block: $block: ORFS failed: $(grep -m1 -E 'ERROR|Error' "$work/flow.log" || tail -1 "$work/flow.log") (log $work/flow.log)"
  exit 1
fi
res=$work/results/yarq/$block/base
for f in 6_final.gds 6_final.v 6_final.odb 6_final.sdc 6_final.def; do
  [ -s "$res/$f" ] || { echo "flow_block: $block: $res/$f missing after the flow"; exit 1; }
done
cp "$res/6_final.v" "$work/final.v"
# LVS netlist with fillers and taps as instances (write_cdl -include_fillers, our CDL as masters).
cat > "$work/cdl.tcl" <<TCL
read_db $res/6_final.odb
write_cdl -include_fillers -masters $root/lib/yarq.cdl $work/final.cdl
TCL
openroad -no_init -exit "$work/cdl.tcl" > "$work/cdl.log" 2>&1 && [ -s "$work/final.cdl" ] \
  || { echo "flow_block: $block: write_cdl failed (log $work/cdl.log)"; exit 1; }
cp "$res/6_final.odb" "$work/final.odb"
cp "$res/6_final.sdc" "$work/final.sdc"
cp "$res/6_final.def" "$work/final.def"
cp "$res/6_final.gds" "$work/final.gds.tmp" && mv "$work/final.gds.tmp" "$work/final.gds"
echo "$block flow_s=$(( $(date +%s) - start ))" | tee "$work/flow_time.txt"
