#!/usr/bin/env bash
# The closed loop by the specification's two-run substitute: the settling run
# with the behavioural oscillator and divider, started from preset codes and
# voltages with a 100 ps phase error and stepped from 200 to 201 MHz once
# settled, and ten reference cycles on transistors alone, started in lock at
# 201 MHz. The model repeats both steps on its own parameter file.
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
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
step=3.1p                     # 50 steps a cycle at 6.4 GHz
release_at=6e-9               # divider reset released once the oscillator's amplitude has settled
slice_time=12.5e-9            # past the second feedback edge
phase_error_ps=100
# The phase error after a 100 ps step undershoots by about 20 ps and comes back
# with the loop's slow pole near the zero, about 160 ns, so the last 20 cycles
# before 400 ns still move by 3 ps in the model at tt. The reference steps at
# 600 ns, once the settling run has settled.
step_after=600e-9
step_window=480e-9            # after the step, to its final vctrl
ten_cycles=10
whole_time=600e-9             # a whole-transistor settling run, projected from the ten cycles' pace

source "$root/benches/lib/sim.sh"
source "$root/benches/lib/loop.sh"
source "$root/benches/behavioural/deck.sh"
: > "$dir/progress.txt"

# BLOCKS AND BAND SEARCH
progress "blocks and band search"
loop_blocks

# BEHAVIOURAL OSCILLATOR
# The model's own curve and the behavioural oscillator must describe one
# oscillator: a short run of the behavioural oscillator alone at the preset
# vctrl and 10 mV above gives its frequency and local gain beside the model's.
behavioural_oscillator "$params" "$dir/blocks"
write_behavioural_gain_deck "$dir/behavioural_gain.sp"
simulate "$dir/behavioural_gain.sp"

# SLICES
# The transistor slice holds the detector and gives the feedback edges after
# release and the reference buffer's delay, which place the ten cycles'
# reference. The behavioural slice does the same for the settling run.
progress "transistor slice"
run_slice slice
read_slice slice
write_behavioural_deck "$dir/behavioural_slice.sp" 5e-9 1 $slice_time
timed_simulate "$dir/behavioural_slice.sp"
b_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)

# SETTLING RUN AND REFERENCE STEP, BEHAVIOURAL
# From the same start as a transistor run would take: the feedback 100 ps
# behind the reference at the detector. The reference steps to 201 MHz at the
# start of a source cycle once the loop has settled.
b_zero=$(calc "$b_feedback - $phase_error_ps * 1e-12")
b_delay=$(source_delay $b_zero 5e-9)
b_release=$(calc "$b_zero - 1e-9")
step_cycles=$(awk -v t=$step_after 'BEGIN { printf "%d", t / 5e-9 + 0.5 }')
model_step_at=$(calc "$step_cycles * 5e-9")
source_step_at=$(calc "$b_zero - $buffer_delay + $model_step_at")
step_time=$(calc "$b_zero + $model_step_at")
b_total=$(calc "$step_time + $step_window")
write_behavioural_deck "$dir/behavioural.sp" $b_delay $b_release $b_total $source_step_at
progress "settling run and reference step, behavioural oscillator" "$(calc_minutes "$(slice_pace behavioural_slice) * $b_total")"
start=$SECONDS
simulate "$dir/behavioural.sp"
behavioural_minutes=$(calc_minutes "$SECONDS - $start")

# MODEL
# pllmodel exits 3 for a loop that has not settled at --stop, which still leaves
# a whole series to compare.
progress "model"
model_transient() {  # output [options]
  local out=$1 status=0
  shift
  "$model_tool" transient "$params" --band $band --vctrl $preset_v --ref-hz $reference_hz \
    --phase-ps $phase_error_ps --out "$out" "$@" > "${out%.txt}.log" || status=$?
  [ $status = 0 ] || [ $status = 3 ] || { echo "loop: pllmodel transient failed (status $status)" >&2; return 1; }
}
model_transient "$dir/model_phase_step.txt" --stop $model_step_at
model_transient "$dir/model_reference_step.txt" --stop $(calc "$model_step_at + $step_window") \
  --step-at $model_step_at --step-hz $step_hz

# LOCK STATE
measure_phase "$dir/behavioural.dat" "$dir/behavioural_phase.txt" --to $step_time --series "$dir/behavioural_error.txt"
lock_error_ps=$(figure_of mean_error_ps < "$dir/behavioural_phase.txt")
lock_v=$(mean_between "$dir/behavioural.dat" 5 $(calc "$step_time - 5e-9") $step_time)

# TEN CYCLES ON TRANSISTORS
# Started in lock at the settling run's band, vctrl and phase error, with the
# reference already at 201 MHz. The higher reference needs a higher frequency,
# so the pump must put net charge up and vctrl must rise.
step_period=$(calc "1 / $step_hz")
ten_zero=$(calc "$first_feedback - $lock_error_ps * 1e-12")
ten_total=$(calc "$ten_zero + $ten_cycles * $step_period + 1e-9")
progress "ten transistor cycles at 201 MHz" "$(projection $ten_total)"
write_loop_deck "$dir/ten_cycles.sp" $band $lock_v $(source_delay $ten_zero $step_period) $(calc "$ten_zero - 1e-9") \
  $ten_total $step_hz
start=$SECONDS
simulate "$dir/ten_cycles.sp"
ten_seconds=$((SECONDS - start))
ten_minutes=$(calc_minutes $ten_seconds)
progress "figures"

# SETTLING
echo "# the phase figures below come from the behavioural settling run, over the 20 cycles before the reference step"
cat "$dir/behavioural_phase.txt"
echo "band = $band"
echo "preset_v = $preset_v"
echo "lock_v = $lock_v"
"$measure" freq "$dir/behavioural.dat" 'v(fdiv)' --level $vmid --from $(calc "$step_time - 100e-9") --to $step_time |
  awk '$1 == "freq_hz" { printf "output_ghz = %.6f\n", 32 * $3 / 1e9 }'

# OSCILLATOR, MODEL AGAINST BEHAVIOURAL
echo "# the model's own curve and the behavioural oscillator at the preset vctrl"
{
  echo "osc_model_ghz = $(awk -v f=$(figure_of lock_freq_hz < "$dir/lock_point.txt") 'BEGIN { printf "%.6f", f / 1e9 }')"
  echo "osc_model_gain_mhz_v = $(awk -v k=$(figure_of lock_gain_hz_v < "$dir/lock_point.txt") 'BEGIN { printf "%.2f", k / 1e6 }')"
  behavioural_gain_figures "$dir/behavioural_gain.dat"
} | tee "$dir/oscillators.txt"

# POWER AND REFERENCE STEP ON TRANSISTORS
echo "# power_mw and the ref_step_* figures come from the ten transistor cycles at 201 MHz"
figure_line "$dir/ten_cycles.log" power_mw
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
echo "# phase_step_pct and ref_step_pct compare the model on its own parameter file with the behavioural settling run"
"$measure" agreement "$dir/model_phase_step.txt" "$dir/behavioural.dat" --transistor-zero $b_zero \
  --from 0 --to $(calc "$model_step_at - 10e-9") --baseline initial > "$dir/agreement_phase.txt"
echo "phase_step_pct = $(figure_of agreement_pct < "$dir/agreement_phase.txt")"
echo "phase_step_excursion_mv = $(figure_of excursion_rms_mv < "$dir/agreement_phase.txt")"
"$measure" agreement "$dir/model_reference_step.txt" "$dir/behavioural.dat" --transistor-zero $b_zero \
  --from $model_step_at --to $(calc "$model_step_at + $step_window - 10e-9") --baseline final \
  > "$dir/agreement_reference.txt"
echo "ref_step_pct = $(figure_of agreement_pct < "$dir/agreement_reference.txt")"
echo "ref_step_excursion_mv = $(figure_of excursion_rms_mv < "$dir/agreement_reference.txt")"

# RUN TIME
echo "behavioural_minutes = $behavioural_minutes"
echo "ten_cycles_minutes = $ten_minutes"
echo "# the projection is of a whole-transistor run to ${whole_time} s at the ten cycles' pace"
echo "whole_transistor_projected_minutes = $(calc_minutes "$ten_seconds * ($first_feedback + $whole_time) / $ten_total")"
bench_minutes
progress "done"

# The comparison holds only where both sides describe one oscillator.
if ! awk -v a=$(figure_of osc_model_ghz < "$dir/oscillators.txt") -v b=$(figure_of osc_behavioural_ghz < "$dir/oscillators.txt") \
    -v g=$(figure_of osc_model_gain_mhz_v < "$dir/oscillators.txt") -v h=$(figure_of osc_behavioural_gain_mhz_v < "$dir/oscillators.txt") \
    'BEGIN { d = (a - b) * 1e3; e = (g - h) / g; exit !(d * d < 0.25 && e * e < 1e-4) }'; then
  echo "loop: the behavioural oscillator and the model's curve differ by more than 0.5 MHz or 1% of local gain" >&2; exit 1
fi
if [ $count_ok != 1 ]; then
  echo "loop: $ratio_min to $ratio_max output cycles per feedback cycle at 201 MHz, not 32" >&2; exit 1
fi
if ! awk -v c=$correction -v z=$zero_rise 'BEGIN { exit !(c > 0 && z > 0) }'; then
  echo "loop: vctrl moved by $correction V and the zero node by $zero_rise V at 201 MHz, not up" >&2; exit 1
fi
