#!/usr/bin/env bash
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cp "$root"/tests/cases/ngspice_*.sp "$work"/
export SPICE_USERINIT_DIR=$work
source "$root/benches/lib/ngspice.sh"
failures=0

report() {  # verdict words...
  if [ "$1" = ok ]; then echo "ok: ${*:2}"; else echo "FAILED: ${*:2}"; failures=$((failures + 1)); fi
}

expect() {  # pass|fail deck [measure that may fail ...]
  local want=$1 deck=$2 got=pass verb=passes
  shift 2
  simulate "$work/$deck" "$@" 2> "$work/stderr" || got=fail
  [ "$want" = pass ] || verb=fails
  if [ $got = "$want" ]; then
    report ok "$deck ${*:+(may fail: $*) }$verb"
  else
    report no "$deck ${*:+(may fail: $*) }should ${want}, and it did not"
    cat "$work/stderr"
  fi
}

# RUNS
expect pass ngspice_pass.sp
expect pass ngspice_gmin_source_stepping.sp
expect fail ngspice_error.sp
expect fail ngspice_no_operating_point.sp
expect fail ngspice_transient_fallback.sp
expect fail ngspice_missing_vector.sp out_peak

# FAILED MEASURES
# Each form fails the run on its own, and the deck passes once every one is named.
measures=(card_cross never_high after_end empty_average)
expect fail ngspice_measure_failed.sp
for left_out in "${measures[@]}"; do
  expect fail ngspice_measure_failed.sp $(printf '%s\n' "${measures[@]}" | grep -vx "$left_out")
done
expect pass ngspice_measure_failed.sp "${measures[@]}"

# UNKNOWN CORNER
# Once with a folder of its own and once with the runner's default folder.
for runner in run.sh:tests/cases/ngspice_pass.sp command.sh:benches/no_bench.sh; do
  bench=${runner#*:} runner=${runner%:*}
  for folder in "$work/${runner%.sh}_nocorner" ""; do
    name=$(basename "$bench"); shown=${folder:-$root/build/run/${name%.*}_nocorner}
    (cd "$root" && "benches/$runner" "$bench" nocorner $folder) > /dev/null 2> "$work/stderr"
    status=$?
    if [ $status = 0 ]; then
      report no "$runner ran at an unknown corner"
    elif [ -e "$shown" ]; then
      report no "$runner created $shown at an unknown corner"
    elif ! grep -q "ss_hot" "$work/stderr" || ! grep -q "ss_cold_wcs" "$work/stderr"; then
      report no "$runner did not list the known corners"
      cat "$work/stderr"
    else
      report ok "$runner stops at an unknown corner before $shown exists"
    fi
  done
done

echo "$failures failed"
[ $failures = 0 ]
