#!/usr/bin/env bash
set -euo pipefail

corner=${1:?usage: benches/pfd_cp_seeds.sh CORNER SEEDS}
seeds=${2:?usage: benches/pfd_cp_seeds.sh CORNER SEEDS}
cpus=${SEED_CPUS:-0-2}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "pfd-seeds: $measure is not built" >&2; exit 1; }
out=build/pfd_seeds_$corner
samples=$out/spec/pfd_cp
summary=build/pfd_seeds_$corner.txt
rm -f "$summary"

# MISMATCH SAMPLES
# signoff starts as many runs as its CPU affinity allows, so taskset alone
# holds it to three cores.
echo "pfd_cp at $corner, $seeds mismatch samples on cores $cpus: signoff's output goes to $out.log"
status=0
nice -n 5 taskset -c "$cpus" signoff sim signoff/gamlock.toml pfd_cp --corner "$corner" --samples "$seeds" \
  --out "$out" > "$out.log" 2>&1 || status=$?
grep '^row ' "$out.log" || true

# signoff also exits 1 when a sample misses the row, which is what this target
# is there to count. A failed run shows instead as a missing or garbled figure
# in its own log below, which stops the summary.
[ $status = 0 ] || echo "pfd-seeds: signoff sim exited $status; every sample's log is checked below"

# SUMMARY
pairs=()
for ((sample = 1; sample <= seeds; sample++)); do
  pairs+=("$sample" "$samples/${corner}_sample_$sample/command.log")
done
table=$("$measure" seed-spread "${pairs[@]}") ||
  { echo "pfd-seeds: no summary, since a sample's figures are missing or garbled (logs in $samples)" >&2; exit 1; }

{
  echo "# pfd_cp at $corner over mismatch seeds 1 to $seeds, commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with local changes')"
  echo "$table"
  echo "# the same corner without mismatch"
  grep -E '^(static_error_ps|pump_mismatch_pct_mid|both_on_ps_mid)' "$samples/$corner/command.log" | sed 's/^/nominal_/' ||
    echo "# no figures from the run without mismatch"
} > "$summary"
cat "$summary"
