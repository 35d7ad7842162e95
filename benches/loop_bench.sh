#!/usr/bin/env bash
# Transistor loop from preset codes and voltages with a 100 ps phase error, and
# the two-run substitute for the 200 to 201 MHz reference step.
set -euo pipefail

bench_start=$(date +%s.%N)
root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
model_tool=$root/build/bin/pllmodel
blocks=$root/benches/lib/blocks.sh
model_params=${MODEL_PARAMS:-}   # a parameter file to use in place of the block measurements, by hand only
[ -x "$measure" ] || { echo "loop: $measure is not built (make build)" >&2; exit 1; }

reference_hz=200e6
step_hz=201e6
target_hz=$(awk -v f=$reference_hz 'BEGIN { printf "%.6e", 32 * f }')
step=3.1p                     # 50 steps a cycle at 6.4 GHz
release_at=15e-9              # divider reset released after the oscillator has started
slice_time=20e-9
phase_error_ps=100
# settled_ps takes the last 20 reference cycles. The phase error is within
# 10 ps of its final value by 186 ns at the slowest corner, but its last few ps
# decay slowly, and after the detector and oscillator changes 400 ns still left
# 2.78 ps at tt and 2.01 ps at ss_hot. A longer run projects over CI's time, so
# the run stays at 400 ns and the lock rows are listed as missed.
settle_time=400e-9
step_after=320e-9             # reference step of the behavioural run, after its first edge
step_window=480e-9            # behavioural run after the step, to its final vctrl
ten_cycles=10

source "$root/benches/lib/sim.sh"
source "$root/benches/behavioural/deck.sh"

calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }
minutes_since() { awk -v a=$1 -v b=$(date +%s.%N) 'BEGIN { printf "%.1f", (b - a) / 60 }'; }
value_at() {  # file column time: linear between samples
  awk -v c=$2 -v t=$3 'NR > 1 { if ($1 >= t && n) { printf "%.6f", p + (t - s) * ($c - p) / ($1 - s); done = 1; exit }
    s = $1; p = $c; n = 1 } END { if (!done) exit 1 }' "$1"
}
measure_phase() {  # file output [options]: an unsettled loop (status 3) still gives its figures
  local file=$1 out=$2 status=0
  shift 2
  "$measure" phase "$file" 'v(fref)' 'v(fdiv)' --level $vmid --last 20 "$@" > "$out" || status=$?
  [ $status -eq 0 ] || [ $status -eq 3 ] || { echo "loop: pllmeasure phase failed on $file" >&2; return 1; }
}
mean_between() {  # file column from to
  awk -v c=$2 -v a=$3 -v b=$4 'NR > 1 && $1 >= a && $1 <= b { s += $c; n++ } END { if (!n) exit 1; printf "%.6f", s / n }' "$1"
}

# BAND AND PRESET VOLTAGE
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v / 2 }')
find_preset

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
buffer_delay=$(calc "$buffered_edge - 5e-9")
projection() { awk -v s=$slice_seconds -v t=$1 -v w=$slice_time 'BEGIN { printf "%.1f", s * t / w / 60 }'; }

# The source delay that puts a reference edge at the detector at a given time,
# and the detector release 1 ns before that edge.
source_delay() {  # detector_time period
  awk -v t=$1 -v b=$buffer_delay -v p=$2 'BEGIN { d = t - b; while (d > p) d -= p; while (d <= 0) d += p; printf "%.6e", d }'
}
zero_time=$(calc "$first_feedback - $phase_error_ps * 1e-12")
ref_delay=$(source_delay $zero_time 5e-9)
pfd_release=$(calc "$zero_time - 1e-9")
total=$(calc "$first_feedback + $settle_time")
phase_projected=$(projection $total)
echo "phase_step_projected_minutes = $phase_projected"

# PHASE STEP ON TRANSISTORS
# It runs in its own process group beside everything below, which is one
# ngspice at a time, so no more than two run at once.
write_loop_deck "$dir/loop.sp" $band $preset_v $ref_delay $pfd_release $total
export -f simulate
long_start=$(date +%s.%N)
setsid -w bash -c 'simulate "$1"' _ "$dir/loop.sp" &
long_pid=$!
stop_long_run() { [ -z "$long_pid" ] || kill -- -$long_pid 2>/dev/null || true; }
trap stop_long_run EXIT
trap 'exit 1' TERM INT

# FIT OF THE BEHAVIOURAL OSCILLATOR AND DIVIDER
# The fit shares the band search and oscillator runs through this folder.
bash -e -o pipefail "$root/benches/behavioural/fit.sh" > "$dir/fit.txt"
fitted() { figure_of "$1" < "$dir/fit.txt"; }
model="f0=$(fitted f0) v0=$(fitted v0) kvco=$(fitted kvco) kvco2=$(fitted kvco2) cvar=$(fitted cvar)
+ amp=$(fitted amp) delay=$(fitted delay) latency=$(fitted latency) rise=$(fitted rise)"
[ "$(fitted band)" = "$band" ] || { echo "loop: the fit chose band $(fitted band), the bench $band" >&2; exit 1; }

# BEHAVIOURAL RUN
# The same start as the transistor run, settled, then the reference steps to
# 201 MHz at the start of a source cycle.
write_behavioural_deck "$dir/behavioural_slice.sp" 5e-9 1 $slice_time
start=$(date +%s.%N)
simulate "$dir/behavioural_slice.sp"
b_slice_seconds=$(awk -v a=$start -v b=$(date +%s.%N) 'BEGIN { print b - a }')
b_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
b_zero=$(calc "$b_feedback - $phase_error_ps * 1e-12")
b_delay=$(source_delay $b_zero 5e-9)
b_release=$(calc "$b_zero - 1e-9")
step_cycles=$(awk -v t=$step_after 'BEGIN { printf "%d", t / 5e-9 + 0.5 }')
model_step_at=$(calc "$step_cycles * 5e-9")
source_step_at=$(calc "$b_zero - $buffer_delay + $model_step_at")
b_total=$(calc "$b_zero + $model_step_at + $step_window")
write_behavioural_deck "$dir/behavioural.sp" $b_delay $b_release $b_total $source_step_at
echo "behavioural_projected_minutes = $(awk -v s=$b_slice_seconds -v t=$b_total -v w=$slice_time 'BEGIN { printf "%.1f", s * t / w / 60 }')"
start=$(date +%s.%N)
simulate "$dir/behavioural.sp"
echo "behavioural_minutes = $(minutes_since $start)"
measure_phase "$dir/behavioural.dat" "$dir/behavioural_phase.txt" --to $(calc "$b_zero + $model_step_at") \
  --series "$dir/behavioural_error.txt"
lock_error_ps=$(figure_of mean_error_ps < "$dir/behavioural_phase.txt")
lock_v=$(mean_between "$dir/behavioural.dat" 5 $(calc "$b_zero + $model_step_at - 5e-9") $(calc "$b_zero + $model_step_at"))

# TEN CYCLES ON TRANSISTORS
# Started in lock at the behavioural run's band, vctrl and phase error, with
# the reference already at 201 MHz. The higher reference needs a higher
# frequency, so the pump must put net charge up and vctrl must rise.
step_period=$(calc "1 / $step_hz")
ten_zero=$(calc "$first_feedback - $lock_error_ps * 1e-12")
ten_total=$(calc "$ten_zero + $ten_cycles * $step_period + 1e-9")
ten_projected=$(projection $ten_total)
echo "ten_cycles_projected_minutes = $ten_projected"
write_loop_deck "$dir/ten_cycles.sp" $band $lock_v $(source_delay $ten_zero $step_period) $(calc "$ten_zero - 1e-9") \
  $ten_total $step_hz
start=$(date +%s.%N)
simulate "$dir/ten_cycles.sp"
echo "ten_cycles_minutes = $(minutes_since $start)"

# MODEL
model_ready=1
if [ ! -x "$model_tool" ]; then
  echo "loop: $model_tool is not built, so the model is not compared" >&2; model_ready=0
elif [ -z "$model_params" ]; then
  if [ -f "$blocks" ]; then
    # The block decks go in a folder of their own, because their oscillator
    # runs are named as the band search's are.
    model_params=$dir/params.txt
    mkdir -p "$dir/blocks"
    [ ! -f "$dir/.spiceinit" ] || cp "$dir/.spiceinit" "$dir/blocks/"
    (dir=$dir/blocks; source "$blocks"; measure_blocks "$model_params" lock-only $band)
  else
    echo "loop: $blocks is missing, so the model has no parameters" >&2; model_ready=0
  fi
fi
# pllmodel exits 3 for a loop that has not settled at --stop, which still leaves
# a whole series to compare. A parameter file that the model cannot read leaves
# both agreement figures unprinted, so their rows fail while the transistor rows
# are still judged.
model_transient() {  # output [options]
  local out=$1 status=0
  shift
  "$model_tool" transient "$model_params" --band $band --vctrl $preset_v --ref-hz $reference_hz \
    --phase-ps $phase_error_ps --out "$out" "$@" > "${out%.txt}.log" || status=$?
  [ $status = 0 ] || [ $status = 3 ] || { echo "loop: pllmodel transient failed (status $status), so the model is not compared" >&2; return 1; }
}
if [ $model_ready = 1 ]; then
  model_transient "$dir/model_phase_step.txt" --stop $settle_time &&
    model_transient "$dir/model_reference_step.txt" --stop $(calc "$model_step_at + $step_window") \
      --step-at $model_step_at --step-hz $step_hz || model_ready=0
fi

# WAIT FOR THE PHASE STEP
if ! wait $long_pid; then long_pid=; echo "loop: the transistor phase-step run failed" >&2; exit 1; fi
long_pid=
echo "phase_step_minutes = $(minutes_since $long_start)"

# SETTLING
echo "# settled_ps and the phase figures below come from the transistor run"
measure_phase "$dir/loop.dat" "$dir/phase.txt" --series "$dir/phase_error.txt"
cat "$dir/phase.txt"
output_hz=$("$measure" freq "$dir/loop.dat" vdiff --from $(calc "$total - 50e-9") | figure_of freq_hz)
echo "output_ghz = $(awk -v f=$output_hz 'BEGIN { printf "%.6f", f / 1e9 }')"
echo "band = $band"
echo "preset_v = $preset_v"
# The oscillator runs leave vctrl behind 8.8 kohm and the first divider with a
# stand-in load, so at tt the loop deck runs 3 to 4 MHz lower at the same vctrl.
echo "oscillator_deck_error_mhz = $(awk -v f=$preset_frequency -v t=$target_hz 'BEGIN { printf "%.3f", (f - t) / 1e6 }')"
echo "kvco_mhz_v = $kvco"
echo "# power_mw comes from the transistor run, over its last fifth"
figure_line "$dir/loop.log" power_mw

# BEHAVIOURAL AGAINST TRANSISTORS
# Cycle by cycle from the first feedback edge, where both start with the same error.
echo "# behavioural_* figures come from the behavioural run"
sed -n 's/^\(settled_ps\|mean_error_ps\) = /behavioural_\1 = /p' "$dir/behavioural_phase.txt"
paste <(awk '{ print $2 }' "$dir/behavioural_error.txt") <(awk '{ print $2 }' "$dir/phase_error.txt") |
  awk 'NF == 2 { d = $1 - $2; s += d * d; n++; if (d < 0) d = -d; if (d > m) m = d }
    END { if (n == 0) exit 1; printf "behavioural_error_rms_ps = %.3f\nbehavioural_error_max_ps = %.3f\n", sqrt(s / n), m }'

# REFERENCE STEP ON TRANSISTORS
echo "# ref_step_* figures come from the ten transistor cycles at 201 MHz"
ten=$dir/ten_cycles.dat
"$measure" ratio "$ten" vdiff 'v(fdiv)' --level $vmid --from $(calc "$ten_zero - 0.5e-9") > "$dir/ratio.txt"
periods=$(figure_of periods < "$dir/ratio.txt")
ratio_min=$(figure_of ratio_min < "$dir/ratio.txt")
ratio_max=$(figure_of ratio_max < "$dir/ratio.txt")
count_ok=$(awk -v p=$periods -v a=$ratio_min -v b=$ratio_max -v n=$ten_cycles 'BEGIN { print (p >= n - 1 && a == 32 && b == 32) ? 1 : 0 }')
# vctrl before the first pump pulse and in the middle of the last cycle
early=$(calc "$ten_zero - 0.5e-9")
late=$(calc "$ten_zero + ($ten_cycles - 0.5) * $step_period")
correction=$(awk -v a=$(value_at "$ten" 5 $early) -v b=$(value_at "$ten" 5 $late) 'BEGIN { printf "%.6f", b - a }')
zero_rise=$(awk -v a=$(value_at "$ten" 6 $early) -v b=$(value_at "$ten" 6 $late) 'BEGIN { printf "%.6f", b - a }')
echo "ref_step_periods = $periods"
echo "ref_step_ratio_min = $ratio_min"
echo "ref_step_ratio_max = $ratio_max"
echo "ref_step_count_ok = $count_ok"
echo "ref_step_correction_v = $correction"
echo "ref_step_zero_v = $zero_rise"
echo "ref_step_lock_v = $lock_v"
echo "ref_step_lock_error_ps = $lock_error_ps"

# AGREEMENT WITH THE MODEL
if [ $model_ready = 1 ]; then
  echo "# phase_step_pct compares the model with the transistor run, ref_step_pct with the behavioural run"
  "$measure" agreement "$dir/model_phase_step.txt" "$dir/loop.dat" --transistor-zero $zero_time \
    --from 0 --to $(calc "$settle_time - 10e-9") --baseline initial > "$dir/agreement_phase.txt"
  echo "phase_step_pct = $(figure_of agreement_pct < "$dir/agreement_phase.txt")"
  "$measure" agreement "$dir/model_reference_step.txt" "$dir/behavioural.dat" --transistor-zero $b_zero \
    --from $model_step_at --to $(calc "$model_step_at + $step_window - 10e-9") --baseline final \
    > "$dir/agreement_reference.txt"
  echo "ref_step_pct = $(figure_of agreement_pct < "$dir/agreement_reference.txt")"
  echo "ref_step_excursion_mv = $(figure_of excursion_rms_mv < "$dir/agreement_reference.txt")"
fi

echo "bench_minutes = $(minutes_since $bench_start)"
if [ $count_ok != 1 ]; then
  echo "loop: $ratio_min to $ratio_max output cycles per feedback cycle at 201 MHz, not 32" >&2; exit 1
fi
if ! awk -v c=$correction -v z=$zero_rise 'BEGIN { exit !(c > 0 && z > 0) }'; then
  echo "loop: vctrl moved by $correction V and the zero node by $zero_rise V at 201 MHz, not up" >&2; exit 1
fi
