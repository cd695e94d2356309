#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-$root/build/flow}}
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"

# FRESH RUN
mkdir -p "$folder"
work=$(cd "$folder" && pwd)/orfs
log=$work/flow.log
rm -rf "$work"
mkdir -p "$work"

# The flow writes scratch files into the folder it runs from, so it runs from its own.
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) >"$log" 2>&1; then
  echo "run.sh: the flow failed, see $log" >&2
  exit 1
fi

# FIGURES
# route_violations is the detailed router's last count in the route step's metrics.
# setup_slack_ns and hold_slack_ns come from corner_slack.tcl in the finish step,
# which reports the worst slack of each path group at each corner on the extracted
# parasitics. Setup is taken at the slow corner and hold at the fast one.
python3 "$root/flow/figures.py" \
  --route-metrics "$work/logs/sky130hd/wooshift_monitor/base/5_2_route.json" \
  --slack-report "$work/reports/sky130hd/wooshift_monitor/base/6_corner_slack.rpt"
