#!/usr/bin/env bash
# The settling run of the loop bench on its own, held for settle_time after the
# first feedback edge, for comparing with a whole-transistor run by hand
# (TRANSISTOR_SERIES, the phase_error.txt of make loop-transistor).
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
  [ -x "$tool" ] || { echo "loop: $tool is not built (make build)" >&2; exit 1; }
done

reference_hz=200e6
step_hz=201e6
target_hz=6.4e9
release_at=6e-9
settle_time=${SETTLE_TIME:-600e-9}
slice_time=7.5e-9
phase_error_ps=100
transistor_series=${TRANSISTOR_SERIES:-}

source "$root/benches/lib/sim.sh"
source "$root/benches/lib/loop.sh"
source "$root/benches/behavioural/deck.sh"
: > "$dir/progress.txt"

# BLOCKS AND BEHAVIOURAL OSCILLATOR
progress "blocks and band search"
loop_blocks
behavioural_oscillator "$params" "$dir/blocks"

# SLICE
# As in the transistor loop: the slice gives the first feedback edge and the
# reference buffer's delay, and the long run starts 100 ps behind at the detector.
write_behavioural_deck "$dir/behavioural_slice.sp" $slice_delay 1 $slice_time
timed_simulate "$dir/behavioural_slice.sp"
first_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
buffered_edge=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fref)' --level $vmid | figure_of first_s)
declare -A run
measure_into run loop-times --feedback-edge $first_feedback --buffered-edge $buffered_edge \
  --slice-delay $slice_delay --phase-error-ps $phase_error_ps --ref-hz $reference_hz --hold $settle_time \
  --output-window 100e-9
total=${run[stop_s]}

# LONG RUN
progress "settling run, behavioural oscillator" "$(projection behavioural_slice $total)"
write_behavioural_deck "$dir/behavioural_loop.sp" ${run[ref_delay_s]} ${run[pfd_release_s]} $total
start=$SECONDS
simulate "$dir/behavioural_loop.sp"
echo "run_minutes = $(minutes_of $((SECONDS - start)))"

measure_phase "$dir/behavioural_loop.dat" "$dir/phase.txt" --series "$dir/phase_error.txt"
cat "$dir/phase.txt"
output_hz=$("$measure" freq "$dir/behavioural_loop.dat" 'v(fdiv)' --level $vmid --from ${run[output_from_s]} |
  figure_of freq_hz)
"$measure" output-freq --hz $output_hz --ratio 32
echo "band = $band"
echo "preset_v = $preset_v"

# COMPARISON
# Cycle by cycle from the first feedback edge, since both runs start there with
# the same error.
if [ -n "$transistor_series" ]; then
  [ -f "$transistor_series" ] || { echo "loop: no file $transistor_series" >&2; exit 1; }
  "$measure" series-difference "$dir/phase_error.txt" "$transistor_series"
fi
bench_minutes
