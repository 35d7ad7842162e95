#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "loop: $measure is not built (make build)" >&2; exit 1; }

reference_hz=200e6
step_hz=201e6
release_at=15e-9
settle_time=700e-9
slice_time=20e-9
phase_error_ps=100
transistor_series=${TRANSISTOR_SERIES:-}   # phase_error.txt of a transistor loop run, compared if given

source "$root/benches/lib/sim.sh"
source "$root/benches/behavioural/deck.sh"

# FIT
bash -e -o pipefail "$root/benches/behavioural/fit.sh" > "$dir/fit.txt"
fitted() { figure_of "$1" < "$dir/fit.txt"; }
band=$(fitted band)
preset_v=$(fitted preset_v)
model="f0=$(fitted f0) v0=$(fitted v0) kvco=$(fitted kvco) kvco2=$(fitted kvco2) cvar=$(fitted cvar)
+ amp=$(fitted amp) delay=$(fitted delay) latency=$(fitted latency) rise=$(fitted rise)"
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v / 2 }')

# SLICE
# As in the transistor loop: the slice gives the first feedback edge and the
# reference buffer's delay, and the long run starts 100 ps behind at the detector.
write_behavioural_deck "$dir/behavioural_slice.sp" 5e-9 1 $slice_time
simulate "$dir/behavioural_slice.sp"
first_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
buffered_edge=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fref)' --level $vmid | figure_of first_s)
ref_delay=$(awk -v f=$first_feedback -v b=$buffered_edge -v e=$phase_error_ps 'BEGIN {
  d = 5e-9 + f - e * 1e-12 - b; while (d > 5e-9) d -= 5e-9; while (d <= 0) d += 5e-9; printf "%.6e", d }')
pfd_release=$(awk -v f=$first_feedback -v e=$phase_error_ps 'BEGIN { printf "%.6e", f - e * 1e-12 - 1e-9 }')
total=$(awk -v r=$first_feedback -v s=$settle_time 'BEGIN { printf "%.6e", r + s }')

# LONG RUN
write_behavioural_deck "$dir/behavioural_loop.sp" $ref_delay $pfd_release $total
start=$(date +%s.%N)
simulate "$dir/behavioural_loop.sp"
echo "run_minutes = $(awk -v a=$start -v b=$(date +%s.%N) 'BEGIN { printf "%.2f", (b - a) / 60 }')"

status=0
"$measure" phase "$dir/behavioural_loop.dat" 'v(fref)' 'v(fdiv)' --level $vmid --last 20 \
  --series "$dir/phase_error.txt" > "$dir/phase.txt" || status=$?
[ $status -eq 0 ] || [ $status -eq 3 ] || exit $status
cat "$dir/phase.txt"
"$measure" freq "$dir/behavioural_loop.dat" vdiff --from $(awk -v t=$total 'BEGIN { print t - 50e-9 }') |
  sed 's/^freq_hz/output_hz/'
echo "band = $band"
echo "preset_v = $preset_v"

# COMPARISON
# Cycle by cycle from the first feedback edge, since both runs start there with
# the same error.
if [ -n "$transistor_series" ]; then
  [ -f "$transistor_series" ] || { echo "loop: no file $transistor_series" >&2; exit 1; }
  paste <(awk '{ print $2 }' "$dir/phase_error.txt") <(awk '{ print $2 }' "$transistor_series") |
    awk 'NF == 2 { d = $1 - $2; s += d * d; n++; if (d < 0) d = -d; if (d > m) m = d }
      END { if (n == 0) exit 1
        printf "compared_cycles = %d\nseries_rms_ps = %.3f\nseries_max_ps = %.3f\n", n, sqrt(s / n), m }'
fi
