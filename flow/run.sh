#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=${SIGNOFF_DIR:-$root/build}/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

rm -rf "$work"
mkdir -p "$work"

# run-time hooks
# tracks on the cells' own grid, since the platform's miss it
cat > "$work/tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL

cat > "$work/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
TCL

# the port budgets count from the built tree's mean arrival, so the constraints are read again before the repair
cat > "$work/post_cts.tcl" <<'TCL'
set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)
repair_timing_helper
detailed_placement
TCL

# stock flow
start=$(date +%s)
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 \
    > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: RTL to GDS in $(( $(date +%s) - start )) s"

python3 scripts/flow_figures.py "$work"
