#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
root="$(cd "$(dirname "$0")/.." && pwd)"
mkdir -p "$1"
work="$(cd "$1" && pwd)"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"

# Run the stock flow from the work folder, since some steps write into the current folder
echo "flow: OpenROAD flow into $work"
cd "$work"
rm -rf logs objects reports results flow.log report.log routed.rpt
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" PROJECT_ROOT="$root"
  WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES="${NUM_CORES:-2}")
"${orfs[@]}" finish > flow.log 2>&1 \
  || { tail -30 flow.log >&2; echo "flow: failed, see $work/flow.log" >&2; exit 1; }

# Query the routed design at both corners, in the flow's own setting
echo "flow: timing and clock query on the routed design"
rm -f routed.rpt
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" REPORT_FILE="$work/routed.rpt" > report.log 2>&1 \
  || { tail -30 report.log >&2; echo "flow: query failed, see $work/report.log" >&2; exit 1; }
echo "flow: done, see $work/routed.rpt"
