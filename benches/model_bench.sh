#!/usr/bin/env bash
set -euo pipefail

# A lower priority leaves the cores to the loop bench, the longest chain of runs
# when every bench and corner runs at once.
renice -n 5 -p $$ > /dev/null
started=$SECONDS

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
vdd=${SIGNOFF_VDD:?}
model=$root/build/bin/pllmodel
jitter=$root/build/bin/plljitter
for tool in "$model" "$jitter"; do
  [ -x "$tool" ] || { echo "model: $tool is not built (make build)" >&2; exit 1; }
done

source "$root/benches/lib/blocks.sh"

# BLOCKS
params=$dir/model_params.txt
measure_blocks "$params"
echo "blocks_minutes = $("$measure" elapsed-minutes --seconds $((SECONDS - started)) | figure_of minutes)"
for name in release_error_min_ps release_error_max_ps; do
  echo "$name = $(figure_of $name < "$dir/release.txt")"
done

# LINEAR ANALYSIS
"$model" linear "$params" > "$dir/linear.txt"
for name in bw_min_mhz bw_min_band bw_min_vctrl bw_max_mhz bw_max_band bw_max_vctrl pm_min_deg pm_min_band \
            pm_min_vctrl kvco_min_mhz_v kvco_max_mhz_v; do
  echo "$name = $(figure_of $name < "$dir/linear.txt")"
done

# OSCILLATOR OVER THE LOCK RANGES
# Every step between adjacent rows of a band whose frequencies reach into 6.24
# to 6.56 GHz: the largest deviation of its local gain from the band's mean,
# and the differential amplitude of the runs inside that window.
"$measure" gain-spread "$params" --low $window_low_hz --high $window_high_hz \
  || { echo "model: no oscillator step reaches into 6.24 to 6.56 GHz" >&2; exit 1; }
"$measure" amp-range "$dir/oscillator.txt" --low $window_low_hz --high $window_high_hz \
  || { echo "model: no oscillator run lies in 6.24 to 6.56 GHz" >&2; exit 1; }

# JITTER
# An estimate from simulated device noise, shaped by the loop at the lock
# points of highest and lowest gain.
"$jitter" "$params" > "$dir/jitter.txt"
grep -E '^jitter_[a-z_]+ = ' "$dir/jitter.txt"

# COLD LOCK
# The slowest of three reference frequencies is given in full.
runs=()
for reference in 195e6 200e6 205e6; do
  "$model" coldlock "$params" --ref-hz $reference > "$dir/coldlock_$reference.txt"
  runs+=("$reference" "$dir/coldlock_$reference.txt")
done
summary=$("$measure" cold-lock-worst "${runs[@]}")
grep -v '^worst_ref_hz = ' <<< "$summary"
worst=$(figure_of worst_ref_hz <<< "$summary")
for name in band startup_us search_us settle_us lock_flag_us cal_fail; do
  echo "cold_lock_$name = $(figure_of $name < "$dir/coldlock_$worst.txt")"
done

bench_minutes
