#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "$1")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
[ -f "$flow_home/Makefile" ] || { echo "flow: no OpenROAD-flow-scripts in $flow_home" >&2; exit 1; }
for tool in openroad yosys; do
  command -v $tool >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
mkdir -p "$work"

# STOCK FLOW
# One thread a step, so that the flow takes one core beside the benches.
make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" GAMLOCK_ROOT="$root" WORK_HOME="$work" \
  NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -20 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
}

# REPORTS AT EACH CORNER
# Each corner is timed in a session of its own, with only its Liberty read.
results=$work/results/ihp-sg13g2/gamlock_logic/base
lib=$flow_home/platforms/ihp-sg13g2/lib
for corner in slow:sg13g2_stdcell_slow_1p08V_125C fast:sg13g2_stdcell_fast_1p32V_m40C typ:sg13g2_stdcell_typ_1p20V_25C; do
  CORNER=${corner%%:*} LIBERTY=$lib/${corner#*:}.lib RESULTS_DIR=$results REPORT=$work/report_${corner%%:*}.txt \
    GAMLOCK_SDC="$root/flow/constraint.sdc" openroad -no_init -exit "$root/flow/report.tcl" > "$work/report_${corner%%:*}.log" 2>&1 || {
    tail -20 "$work/report_${corner%%:*}.log" >&2
    echo "flow: the report at the ${corner%%:*} corner failed" >&2
    exit 1
  }
done
cp "$work/logs/ihp-sg13g2/gamlock_logic/base/5_2_route.log" "$work/route.log"
