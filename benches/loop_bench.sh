#!/usr/bin/env bash
# The closed loop by the specification's two-run substitute: the settling run
# with the behavioural oscillator and divider fitted at the corner, started
# from preset codes and voltages with a 100 ps phase error and stepped from 200
# to 201 MHz once settled, and ten reference cycles on transistors alone,
# started in lock at 201 MHz. The model repeats both steps.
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
# The phase error after a 100 ps step undershoots by about 20 ps and comes back
# with the loop's slow pole near the zero, about 160 ns, so the last 20 cycles
# before 400 ns still move by 3 ps in the model at tt. The reference steps at
# 600 ns, once the settling run has settled.
step_after=600e-9
step_window=480e-9            # after the step, to its final vctrl
ten_cycles=10
# A whole-transistor run of the same settling (make loop-transistor) projects
# from the slice; the bench prints that projection.
whole_time=600e-9

source "$root/benches/lib/sim.sh"
source "$root/benches/lib/loop.sh"
source "$root/benches/behavioural/deck.sh"

# BAND AND PRESET VOLTAGE
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v / 2 }')
find_preset

# SLICE AND FIT
# The slice of the transistor deck times the ten cycles' start. The fit of the
# behavioural oscillator and divider shares the band search's oscillator runs
# through this folder. Both run at once.
run_slice slice &
slice_pid=$!
bash -e -o pipefail "$root/benches/behavioural/fit.sh" > "$dir/fit.txt"
wait $slice_pid || { echo "loop: the transistor slice failed" >&2; exit 1; }
read_slice slice
echo "# the projection is of a whole-transistor run to ${whole_time} s at this run's pace"
echo "whole_transistor_projected_minutes = $(projection $(calc "$first_feedback + $whole_time"))"
fitted() { figure_of "$1" < "$dir/fit.txt"; }
model="f0=$(fitted f0) v0=$(fitted v0) kvco=$(fitted kvco) kvco2=$(fitted kvco2) cvar=$(fitted cvar)
+ amp=$(fitted amp) delay=$(fitted delay) latency=$(fitted latency) rise=$(fitted rise)"
[ "$(fitted band)" = "$band" ] || { echo "loop: the fit chose band $(fitted band), the bench $band" >&2; exit 1; }

# SETTLING RUN AND REFERENCE STEP, BEHAVIOURAL
# From the same start as a transistor run would take: the feedback 100 ps
# behind the reference at the detector. The reference steps to 201 MHz at the
# start of a source cycle once the loop has settled.
write_behavioural_deck "$dir/behavioural_slice.sp" 5e-9 1 $slice_time
simulate "$dir/behavioural_slice.sp"
b_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
b_zero=$(calc "$b_feedback - $phase_error_ps * 1e-12")
b_delay=$(source_delay $b_zero 5e-9)
b_release=$(calc "$b_zero - 1e-9")
step_cycles=$(awk -v t=$step_after 'BEGIN { printf "%d", t / 5e-9 + 0.5 }')
model_step_at=$(calc "$step_cycles * 5e-9")
source_step_at=$(calc "$b_zero - $buffer_delay + $model_step_at")
step_time=$(calc "$b_zero + $model_step_at")
b_total=$(calc "$step_time + $step_window")
# The same deck also runs alone to just after the step time, so that the ten
# transistor cycles can start from its lock state while the step runs on.
write_behavioural_deck "$dir/behavioural.sp" $b_delay $b_release $b_total $source_step_at
write_behavioural_deck "$dir/settling.sp" $b_delay $b_release $(calc "$step_time + 1e-9") $source_step_at
behavioural_start=$(date +%s.%N)
export -f simulate
setsid -w bash -c 'simulate "$1"' _ "$dir/settling.sp" &
settling_pid=$!
setsid -w bash -c 'simulate "$1"' _ "$dir/behavioural.sp" &
behavioural_pid=$!
stop_behavioural() {
  [ -z "$settling_pid" ] || kill -- -$settling_pid 2>/dev/null || true
  [ -z "$behavioural_pid" ] || kill -- -$behavioural_pid 2>/dev/null || true
}
trap stop_behavioural EXIT
trap 'exit 1' TERM INT

# MODEL PARAMETERS
# Measured in the chosen band beside the settling run. The block decks go in a
# folder of their own, because their oscillator runs are named as the band
# search's are.
model_ready=1
if [ ! -x "$model_tool" ]; then
  echo "loop: $model_tool is not built, so the model is not compared" >&2; model_ready=0
elif [ -z "$model_params" ]; then
  if [ -f "$blocks" ]; then
    model_params=$dir/params.txt
    mkdir -p "$dir/blocks"
    [ ! -f "$dir/.spiceinit" ] || cp "$dir/.spiceinit" "$dir/blocks/"
    (dir=$dir/blocks; source "$blocks"; measure_blocks "$model_params" lock-only $band)
  else
    echo "loop: $blocks is missing, so the model has no parameters" >&2; model_ready=0
  fi
fi
# Both sides of the comparison must describe one oscillator, so the model
# takes the lock band's f(vctrl) from the curve that the behavioural oscillator
# is fitted to (the 20 ns oscillator runs of the band search, moved by the
# divider chain deck), sampled every 50 mV. The block table's 4.5 ns runs put
# its frequency 1.2 MHz higher at the preset voltage and its local gain 2 to 4 %
# lower at tt. The comparison then tests the detector, pump and filter of the
# model against their transistors, with the oscillator held common.
if [ $model_ready = 1 ]; then
  top=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v - 0.3 }')
  awk -v b=$band -v f0=$(fitted f0) -v v0=$(fitted v0) -v k=$(fitted kvco) -v k2=$(fitted kvco2) -v top=$top '
    $1 == "osc" && $2 == b { next }
    { print }
    END { printf "# band %d: the behavioural oscillator fit, f0 + kvco (v - v0) + kvco2 (v - v0)^2\n", b
      for (v = 0.3; v < top - 0.01; v += 0.05) { x = v - v0; printf "osc %d %.4f %.6e\n", b, v, f0 + k * x + k2 * x * x }
      x = top - v0; printf "osc %d %.4f %.6e\n", b, top, f0 + k * x + k2 * x * x }' "$model_params" > "$dir/params_loop.txt"
  model_params=$dir/params_loop.txt
fi
# pllmodel exits 3 for a loop that has not settled at --stop, which still leaves
# a whole series to compare. A parameter file that the model cannot read leaves
# both agreement figures unprinted, so their rows fail while the settling rows
# are still judged.
model_transient() {  # output [options]
  local out=$1 status=0
  shift
  "$model_tool" transient "$model_params" --band $band --vctrl $preset_v --ref-hz $reference_hz \
    --phase-ps $phase_error_ps --out "$out" "$@" > "${out%.txt}.log" || status=$?
  [ $status = 0 ] || [ $status = 3 ] || { echo "loop: pllmodel transient failed (status $status), so the model is not compared" >&2; return 1; }
}
if [ $model_ready = 1 ]; then
  model_transient "$dir/model_phase_step.txt" --stop $model_step_at &&
    model_transient "$dir/model_reference_step.txt" --stop $(calc "$model_step_at + $step_window") \
      --step-at $model_step_at --step-hz $step_hz || model_ready=0
fi

# WAIT FOR THE SETTLING RUN
if ! wait $settling_pid; then settling_pid=; echo "loop: the behavioural settling run failed" >&2; exit 1; fi
settling_pid=
echo "settling_minutes = $(minutes_since $behavioural_start)"
measure_phase "$dir/settling.dat" "$dir/behavioural_phase.txt" --to $step_time --series "$dir/behavioural_error.txt"
lock_error_ps=$(figure_of mean_error_ps < "$dir/behavioural_phase.txt")
lock_v=$(mean_between "$dir/settling.dat" 5 $(calc "$step_time - 5e-9") $step_time)

# TEN CYCLES ON TRANSISTORS
# Started in lock at the settling run's band, vctrl and phase error, with the
# reference already at 201 MHz. The higher reference needs a higher frequency,
# so the pump must put net charge up and vctrl must rise.
step_period=$(calc "1 / $step_hz")
ten_zero=$(calc "$first_feedback - $lock_error_ps * 1e-12")
ten_total=$(calc "$ten_zero + $ten_cycles * $step_period + 1e-9")
echo "ten_cycles_projected_minutes = $(projection $ten_total)"
write_loop_deck "$dir/ten_cycles.sp" $band $lock_v $(source_delay $ten_zero $step_period) $(calc "$ten_zero - 1e-9") \
  $ten_total $step_hz
start=$(date +%s.%N)
simulate "$dir/ten_cycles.sp"
echo "ten_cycles_minutes = $(minutes_since $start)"

# WAIT FOR THE REFERENCE STEP
if ! wait $behavioural_pid; then behavioural_pid=; echo "loop: the behavioural reference-step run failed" >&2; exit 1; fi
behavioural_pid=
echo "behavioural_minutes = $(minutes_since $behavioural_start)"

# SETTLING
echo "# settled_ps and the phase figures below come from the behavioural settling run, over the 20 cycles before the reference step"
cat "$dir/behavioural_phase.txt"
echo "band = $band"
echo "preset_v = $preset_v"
echo "lock_v = $lock_v"
echo "kvco_mhz_v = $kvco"
echo "# power_mw comes from the ten transistor cycles, over their last fifth"
figure_line "$dir/ten_cycles.log" power_mw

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
echo "ref_step_lock_error_ps = $lock_error_ps"

# AGREEMENT WITH THE MODEL
if [ $model_ready = 1 ]; then
  echo "# phase_step_pct and ref_step_pct compare the model with the behavioural settling run"
  "$measure" agreement "$dir/model_phase_step.txt" "$dir/settling.dat" --transistor-zero $b_zero \
    --from 0 --to $(calc "$model_step_at - 10e-9") --baseline initial > "$dir/agreement_phase.txt"
  echo "phase_step_pct = $(figure_of agreement_pct < "$dir/agreement_phase.txt")"
  echo "phase_step_excursion_mv = $(figure_of excursion_rms_mv < "$dir/agreement_phase.txt")"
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
