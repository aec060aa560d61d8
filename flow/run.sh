#!/usr/bin/env bash
# Runs rumba_seq through the stock OpenROAD flow into the folder given, then prints its figures.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh WORK_FOLDER" >&2
  exit 2
fi
source_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"
export FLOW_HOME NUM_CORES=${NUM_CORES:-2}

results=$work/results/ihp-sg13g2/rumba_seq/base
reports=$work/reports/ihp-sg13g2/rumba_seq/base

# Stock flow
# The flow is run from the work folder, so that nothing is written beside the stock scripts. Its
# make rules do not see a changed configuration, so every run starts from empty folders.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
start=$(date +%s)
(
  cd "$work"
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" finish
) > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}
echo "flow: stock flow done in $(( $(date +%s) - start )) s" >&2

# Timing at both corners with the derate, antennas, and the netlist with its physical cells
FLOW_RESULTS=$results FLOW_SDC=$source_dir/constraint.sdc FLOW_NETLIST=$work/rumba_seq_final.v \
  openroad -no_init -no_splash -exit -threads 1 "$source_dir/final.tcl" > "$work/final.log" 2>&1 || {
  tail -n 40 "$work/final.log" >&2
  echo "flow: the final timing run failed, see $work/final.log" >&2
  exit 1
}

python3 "$source_dir/reports.py" "$work/final.log" "$reports/5_route_drc.rpt"
