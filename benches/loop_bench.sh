#!/usr/bin/env bash
# Transistor loop from preset codes and voltages with a 100 ps phase error.
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "loop: $measure is not built (make build)" >&2; exit 1; }

reference_hz=200e6
target_hz=$(awk -v f=$reference_hz 'BEGIN { printf "%.6e", 32 * f }')
step=3.1p                     # 50 steps a cycle at 6.4 GHz
release_at=15e-9              # divider reset released after the oscillator has started
settle_time=700e-9            # loop action after the first feedback edge
slice_time=20e-9
phase_error_ps=100

source "$root/benches/lib/sim.sh"

# BAND AND PRESET VOLTAGE
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v / 2 }')
find_preset

# The filter's zero capacitor starts charged to the preset voltage as well.
filter_ic="v(xpll.xlpf.zero)=$preset_v"

# SLICE
# Time a short slice of the whole deck, and take from it the first feedback
# edge after release and the reference buffer's delay, so the long run starts
# with the feedback exactly 100 ps behind the reference at the detector.
write_loop_deck "$dir/slice.sp" $band $preset_v 5e-9 1 $slice_time
start=$(date +%s.%N)
simulate "$dir/slice.sp"
slice_seconds=$(awk -v a=$start -v b=$(date +%s.%N) 'BEGIN { print b - a }')
first_feedback=$("$measure" edges "$dir/slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
buffered_edge=$("$measure" edges "$dir/slice.dat" 'v(fref)' --level $vmid | figure_of first_s)
# The slice's reference starts at 5 ns; a shift of the source shifts the
# buffered edges by the same time.
ref_delay=$(awk -v f=$first_feedback -v b=$buffered_edge -v e=$phase_error_ps 'BEGIN {
  d = 5e-9 + f - e * 1e-12 - b; while (d > 5e-9) d -= 5e-9; while (d <= 0) d += 5e-9; printf "%.6e", d }')
# The detector leaves reset 1 ns before the reference edge that meets the first feedback edge.
pfd_release=$(awk -v f=$first_feedback -v e=$phase_error_ps 'BEGIN { printf "%.6e", f - e * 1e-12 - 1e-9 }')
total=$(awk -v r=$first_feedback -v s=$settle_time 'BEGIN { printf "%.6e", r + s }')
projected=$(awk -v s=$slice_seconds -v t=$total -v w=$slice_time 'BEGIN { printf "%.1f", s * t / w / 60 }')
echo "projected_minutes = $projected"

# LONG RUN
write_loop_deck "$dir/loop.sp" $band $preset_v $ref_delay $pfd_release $total
start=$(date +%s.%N)
simulate "$dir/loop.sp"
actual=$(awk -v a=$start -v b=$(date +%s.%N) 'BEGIN { printf "%.1f", (b - a) / 60 }')
echo "actual_minutes = $actual"

# An unsettled loop still prints its figures (exit 1), and the row judges them.
status=0
"$measure" phase "$dir/loop.dat" 'v(fref)' 'v(fdiv)' --level $vmid --last 20 --series "$dir/phase_error.txt" \
  > "$dir/phase.txt" || status=$?
[ $status -le 1 ] || exit $status
cat "$dir/phase.txt"
output_hz=$("$measure" freq "$dir/loop.dat" vdiff --from $(awk -v t=$total 'BEGIN { print t - 50e-9 }') | figure_of freq_hz)
echo "output_ghz = $(awk -v f=$output_hz 'BEGIN { printf "%.6f", f / 1e9 }')"
echo "band = $band"
echo "preset_v = $preset_v"
# The oscillator runs leave vctrl behind 8.8 kohm and the first divider with a
# stand-in load, so at tt the loop deck runs 3 to 4 MHz lower at the same vctrl.
echo "oscillator_deck_error_mhz = $(awk -v f=$preset_frequency -v t=$target_hz 'BEGIN { printf "%.3f", (f - t) / 1e6 }')"
echo "kvco_mhz_v = $kvco"
figure_line "$dir/loop.log" power_mw
