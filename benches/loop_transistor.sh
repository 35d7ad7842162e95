#!/usr/bin/env bash
# The whole transistor loop from preset codes and voltages with a 100 ps phase
# error, run until the error has settled: a make target (make loop-transistor),
# since it takes longer than CI can hold at every corner. The loop bench takes
# the specification's two-run substitute in its place.
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run through benches/command.sh, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-}
measure=$root/build/bin/pllmeasure
model_tool=$root/build/bin/pllmodel
for tool in "$measure" "$model_tool"; do
  [ -x "$tool" ] || { echo "loop-transistor: $tool is not built (make build)" >&2; exit 1; }
done

reference_hz=200e6
target_hz=6.4e9
step=3.1p                     # 50 steps a cycle at 6.4 GHz
slice_time=16.5e-9            # past the second feedback edge
phase_error_ps=100
settle_time=${SETTLE_TIME:-600e-9}   # after the first feedback edge

source "$root/benches/lib/sim.sh"
source "$root/benches/lib/loop.sh"

# BAND AND PRESET VOLTAGE
# As the loop bench: the band search on the oscillator test circuit, and the
# preset voltage where the model's curve of that band crosses 6.4 GHz.
: > "$dir/progress.txt"
progress "blocks and band search"
loop_blocks
progress "transistor slice"
run_slice slice
read_slice slice
declare -A run
measure_into run loop-times --feedback-edge $first_feedback --buffered-edge $buffered_edge \
  --slice-delay $slice_delay --phase-error-ps $phase_error_ps --ref-hz $reference_hz --hold $settle_time \
  --output-window 50e-9 --walk-after $walk_after
zero_time=${run[zero_s]}
total=${run[stop_s]}
projected=$(projection slice $total)
echo "projected_minutes = $projected"
progress "whole transistor loop" "$projected"
write_loop_deck "$dir/loop.sp" $band $preset_v ${run[ref_delay_s]} ${run[pfd_release_s]} $total $reference_hz \
  ${run[shift_s]} ${run[shift_from_s]} ${run[shift_to_s]}
start=$(date +%s.%N)
simulate "$dir/loop.sp"
run_minutes=$("$measure" elapsed --since $start | figure_of minutes)
echo "run_minutes = $run_minutes"

echo "# every figure below comes from the whole transistor loop"
measure_phase "$dir/loop.dat" "$dir/phase.txt" --series "$dir/phase_error.txt"
cat "$dir/phase.txt"
output_hz=$("$measure" freq "$dir/loop.dat" vdiff --from ${run[output_from_s]} | figure_of freq_hz)
"$measure" output-freq --hz $output_hz
echo "band = $band"
echo "preset_v = $preset_v"
echo "zero_time_s = $zero_time"
final_vctrl=$("$measure" window-mean "$dir/loop.dat" 'v(vctrl)' --from ${run[last_cycle_from_s]} --to $total |
  figure_of mean)
echo "final_vctrl_v = $final_vctrl"
figure_line "$dir/loop.log" power_mw
bench_minutes
