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
write_behavioural_deck "$dir/behavioural_slice.sp" 5e-9 1 $slice_time
timed_simulate "$dir/behavioural_slice.sp"
first_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
buffered_edge=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fref)' --level $vmid | figure_of first_s)
buffer_delay=$(calc "$buffered_edge - 5e-9")
zero=$(calc "$first_feedback - $phase_error_ps * 1e-12")
total=$(calc "$first_feedback + $settle_time")

# LONG RUN
progress "settling run, behavioural oscillator" "$(calc_minutes "$(slice_pace behavioural_slice) * $total")"
write_behavioural_deck "$dir/behavioural_loop.sp" $(source_delay $zero 5e-9) $(calc "$zero - 1e-9") $total
start=$SECONDS
simulate "$dir/behavioural_loop.sp"
echo "run_minutes = $(calc_minutes "$SECONDS - $start")"

measure_phase "$dir/behavioural_loop.dat" "$dir/phase.txt" --series "$dir/phase_error.txt"
cat "$dir/phase.txt"
"$measure" freq "$dir/behavioural_loop.dat" 'v(fdiv)' --level $vmid --from $(calc "$total - 100e-9") |
  awk '$1 == "freq_hz" { printf "output_ghz = %.6f\n", 32 * $3 / 1e9 }'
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
bench_minutes
