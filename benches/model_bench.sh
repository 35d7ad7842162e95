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
echo "blocks_minutes = $(calc "($SECONDS - $started) / 60")"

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
awk '$1 == "osc" { print $2, $3, $4 }' "$params" | sort -k1,1n -k2,2g | awk '
  $1 == band && f <= 6.56e9 && $3 >= 6.24e9 { g = ($3 - f) / ($2 - v) / 1e6; sum[band] += g; n[band]++; gains[band, n[band]] = g; steps++ }
  { band = $1; v = $2; f = $3 }
  END { for (b in n) { m = sum[b] / n[b]; for (i = 1; i <= n[b]; i++) { d = gains[b, i] - m; d = d < 0 ? -d : d
          if (d / m > worst) { worst = d / m; where = b } } }
    if (!steps) exit 1
    printf "kvco_local_spread_pct = %.1f\nkvco_local_spread_band = %d\n", 100 * worst, where }' \
  || { echo "model: no oscillator step reaches into 6.24 to 6.56 GHz" >&2; exit 1; }
awk '$3 >= 6.24e9 && $3 <= 6.56e9 { lo = (n == 0 || $4 < lo) ? $4 : lo; hi = (n == 0 || $4 > hi) ? $4 : hi; n++ }
  END { if (n == 0) exit 1; printf "amp_lock_min_v = %.4f\namp_lock_max_v = %.4f\n", lo, hi }' "$dir/oscillator.txt" \
  || { echo "model: no oscillator run lies in 6.24 to 6.56 GHz" >&2; exit 1; }

# JITTER
# An estimate from simulated device noise, shaped by the loop at the lock
# points of highest and lowest gain.
"$jitter" "$params" > "$dir/jitter.txt"
grep -E '^jitter_[a-z_]+ = ' "$dir/jitter.txt"

# COLD LOCK
worst=
for reference in 195e6 200e6 205e6; do
  "$model" coldlock "$params" --ref-hz $reference > "$dir/coldlock_$reference.txt"
  lock=$(figure_of cold_lock_us < "$dir/coldlock_$reference.txt")
  megahertz=$(calc "$reference / 1e6")
  echo "cold_lock_${megahertz}mhz_us = $lock"
  if [ -z "$worst" ] || awk -v a=$lock -v b=$(figure_of cold_lock_us < "$dir/coldlock_$worst.txt") 'BEGIN { exit !(a > b) }'; then
    worst=$reference
  fi
done
echo "cold_lock_us = $(figure_of cold_lock_us < "$dir/coldlock_$worst.txt")"
echo "cold_lock_ref_mhz = $(calc "$worst / 1e6")"
for name in band startup_us search_us settle_us lock_flag_us cal_fail; do
  echo "cold_lock_$name = $(figure_of $name < "$dir/coldlock_$worst.txt")"
done

bench_minutes
