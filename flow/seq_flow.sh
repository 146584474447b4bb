#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
orfs=$work/orfs
flow_home=${FLOW_HOME:-/opt/orfs/flow}
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"

# STOCK FLOW
rm -rf "$orfs"
if ! make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 finish \
  >"$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "seq_flow: the flow failed, log in $work/flow.log" >&2
  exit 1
fi

results=$orfs/results/sky130hd/ludpulse_seq/base
logs=$orfs/logs/sky130hd/ludpulse_seq/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $file ]] || { echo "seq_flow: $file is missing" >&2; exit 1; }
done

# SLACK AT THE SLOW AND FAST CORNERS
SEQ_ODB=$results/6_final.odb SEQ_SPEF=$results/6_final.spef SEQ_SDC=$root/flow/constraint.sdc \
  SEQ_SLOW_LIB=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib SEQ_FAST_LIB=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib \
  openroad -exit -no_init -no_splash -threads 2 "$root/flow/seq_timing.tcl" >"$work/timing.log" 2>&1 || {
  tail -n 30 "$work/timing.log" >&2
  echo "seq_flow: timing failed, log in $work/timing.log" >&2
  exit 1
}
number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
setup=$(sed -nE "s/^setup_slack_ns = ($number)$/\1/p" "$work/timing.log")
hold=$(sed -nE "s/^hold_slack_ns = ($number)$/\1/p" "$work/timing.log")

# VIOLATIONS AFTER DETAILED ROUTE
# Antenna violations count too, because the router's own figure leaves them out.
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]) + int(metrics["detailedroute__antenna__violating__nets"]))
' "$logs/5_2_route.json")

for figure in "$setup" "$hold" "$violations"; do
  [[ $(wc -l <<<"$figure") -eq 1 && -n $figure ]] || { echo "seq_flow: a figure could not be read" >&2; exit 1; }
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
