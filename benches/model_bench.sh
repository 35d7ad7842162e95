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

# RELOCK
# From the logic leaving STANDBY until the phase error stays within 10 ps, the
# slowest of each corner's highest and lowest lock vctrl at both ends of the
# measured release error, after 100 us and after 0.25 us of standby. The lock
# points are where the logic's own search leaves the loop over 6.24 to 6.56 GHz,
# and the bands of the two points get oscillator rows from 0 to vdd.
relock_reach_rows "$params" "$dir/relock_points.txt"
for name in high_band high_vctrl high_ref_hz low_band low_vctrl low_ref_hz; do
  echo "lock_point_$name = $(figure_of $name < "$dir/relock_points.txt")"
done
relocked=0
for run in long:100e-6 short:0.25e-6; do
  status=0
  "$model" relock "$params" --standby ${run#*:} > "$dir/relock_${run%%:*}.txt" || status=$?
  [ $status = 0 ] || [ $status = 1 ] || { echo "model: pllmodel relock stopped (status $status)" >&2; exit 1; }
  [ $status = 0 ] || relocked=1
done
echo "relock_us = $(figure_of relock_us < "$dir/relock_long.txt")"
echo "relock_short_us = $(figure_of relock_us < "$dir/relock_short.txt")"
echo "leak_high_na = $(figure_of high_min_leak_na < "$dir/relock_long.txt")"
echo "leak_low_na = $(figure_of low_min_leak_na < "$dir/relock_long.txt")"
for run in long short; do
  for name in band vctrl release_error_ps first_error_ps excursion_mv held_vctrl restart_offset_mhz; do
    echo "relock_${run}_$name = $(figure_of worst_$name < "$dir/relock_$run.txt")"
  done
done
[ $relocked = 0 ] || { echo "model: a relock case lost lock, searched, preset or never settled" >&2; exit 1; }

bench_minutes
