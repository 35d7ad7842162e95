#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$dir"
source "$root/benches/lib/sim.sh"

"$root/flow/run.sh" "$dir/orfs"

"$root/build/bin/pllmeasure" flow --slow "$dir/orfs/report_slow.txt" --fast "$dir/orfs/report_fast.txt" \
  --typical "$dir/orfs/report_typ.txt" --route "$dir/orfs/route.log"
bench_minutes
