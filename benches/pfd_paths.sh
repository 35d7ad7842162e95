#!/usr/bin/env bash
set -euo pipefail

corner=${1:?usage: benches/pfd_paths.sh CORNER SEEDS}
seeds=${2:?usage: benches/pfd_paths.sh CORNER SEEDS}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "pfd-paths: $measure is not built" >&2; exit 1; }
[[ $seeds =~ ^[0-9]+$ ]] && [ "$seeds" -ge 2 ] || { echo "pfd-paths: SEEDS must be 2 or more, not '$seeds'" >&2; exit 2; }
summary=build/pfd_paths_$corner.txt
rm -f "$summary"

# The deck also prints its crossing times, so only the figures, which carry
# their unit in the name, go on to the summary.
figures_of() {  # run output
  grep -E '^[a-z_]+_(ps|fc|mv) = ' || true
}

# MISMATCH RUNS
run_seed() {  # seed
  local folder=build/run/pfd_paths_${corner}_seed$1
  rm -f "$folder/figures.txt"
  mkdir -p "$folder"
  MISMATCH_SEED=$1 benches/run.sh benches/pfd_paths.sp "$corner" "$folder" > "$folder/run.out" 2>&1 ||
    { echo "pfd-paths: seed $1 failed, see $folder/run.out" >&2; return 1; }
  figures_of < "$folder/run.out" > "$folder/figures.txt"
}
export -f run_seed figures_of
export corner

echo "pfd_paths at $corner, $seeds mismatch seeds, three at a time"
status=0
seq 1 "$seeds" | nice -n 5 xargs -P 3 -n 1 bash -c 'run_seed "$1"' run_seed || status=$?
[ $status = 0 ] || echo "pfd-paths: at least one seed failed; the summary below stops on its missing figures" >&2

# SUMMARY
logs=()
for ((seed = 1; seed <= seeds; seed++)); do logs+=("build/run/pfd_paths_${corner}_seed$seed/figures.txt"); done
table=$("$measure" figure-spread "${logs[@]}") ||
  { echo "pfd-paths: no summary, since a seed's figures are missing or garbled" >&2; exit 1; }
nominal=build/run/pfd_paths_$corner
mkdir -p "$nominal"
nice -n 5 benches/run.sh benches/pfd_paths.sp "$corner" "$nominal" > "$nominal/run.out" 2>&1 ||
  { echo "pfd-paths: the run without mismatch failed, see $nominal/run.out" >&2; exit 1; }

{
  echo "# pfd_paths at $corner over mismatch seeds 1 to $seeds, commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD || echo ' with local changes')"
  echo "$table"
  echo "# the same corner without mismatch"
  figures_of < "$nominal/run.out"
} > "$summary"
cat "$summary"
[ $status = 0 ]
