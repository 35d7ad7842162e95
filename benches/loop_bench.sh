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
release_at=6e-9               # behavioural divider released once the oscillator's amplitude has settled
slice_time=16.5e-9            # past the second feedback edge, one reference period after the first
phase_error_ps=100
# The phase error after a 100 ps step undershoots by about 20 ps and comes back
# with the loop's slow pole near the zero, about 160 ns, so the 20 cycles before
# 600 ns still moved by 1 to 2 ps at ss_hot and kept the mean 2 to 3 ps short of
# the detector bench's zero-charge offset. The reference steps at 1.2 us, six
# such time constants after the undershoot. The model's phase step is compared
# over the first 600 ns, as before the step moved, since the settled tail
# would otherwise weigh a constant difference of the lock vctrl ever more.
step_after=1.2e-6
phase_window=600e-9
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
# reference. It runs at their 201 MHz, since they keep its reference until the
# dividers have left reset. The behavioural slice does the same for the
# settling run.
progress "transistor slice"
run_slice slice $step_hz
read_slice slice
write_behavioural_deck "$dir/behavioural_slice.sp" $slice_delay 1 $slice_time
timed_simulate "$dir/behavioural_slice.sp"
b_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)

# SETTLING RUN AND REFERENCE STEP, BEHAVIOURAL
# From the same start as a transistor run would take: the feedback 100 ps
# behind the reference at the detector. The reference steps to 201 MHz at the
# start of a source cycle once the loop has settled.
declare -A settling
measure_into settling loop-times --feedback-edge $b_feedback --buffered-edge $buffered_edge \
  --slice-delay $slice_delay --phase-error-ps $phase_error_ps --ref-hz $reference_hz \
  --step-after $step_after --step-window $step_window --output-window 100e-9 --phase-window $phase_window
b_zero=${settling[zero_s]}
model_step_at=${settling[step_at_s]}
step_time=${settling[step_time_s]}
write_behavioural_deck "$dir/behavioural.sp" ${settling[ref_delay_s]} ${settling[pfd_release_s]} ${settling[stop_s]} \
  ${settling[source_step_at_s]}
progress "settling run and reference step, behavioural oscillator" \
  "$(projection behavioural_slice ${settling[stop_s]})"
start=$SECONDS
simulate "$dir/behavioural.sp"
behavioural_minutes=$(minutes_of $((SECONDS - start)))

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
model_transient "$dir/model_reference_step.txt" --stop ${settling[model_stop_s]} \
  --step-at $model_step_at --step-hz $step_hz

# LOCK STATE
measure_phase "$dir/behavioural.dat" "$dir/behavioural_phase.txt" --to $step_time --series "$dir/behavioural_error.txt"
lock_error_ps=$(figure_of mean_error_ps < "$dir/behavioural_phase.txt")
lock_v=$("$measure" window-mean "$dir/behavioural.dat" 'v(vctrl)' --from ${settling[last_cycle_from_s]} --to $step_time |
  figure_of mean)

# TEN CYCLES ON TRANSISTORS
# Started in lock at the settling run's band, vctrl and phase error, with the
# reference already at 201 MHz. The higher reference needs a higher frequency,
# so the pump must put net charge up and vctrl must rise.
declare -A ten_run
measure_into ten_run loop-times --feedback-edge $first_feedback --buffered-edge $buffered_edge \
  --slice-delay $slice_delay --phase-error-ps $lock_error_ps --ref-hz $step_hz --cycles $ten_cycles \
  --walk-after $walk_after
progress "ten transistor cycles at 201 MHz" "$(projection slice ${ten_run[stop_s]})"
write_loop_deck "$dir/ten_cycles.sp" $band $lock_v ${ten_run[ref_delay_s]} ${ten_run[pfd_release_s]} \
  ${ten_run[stop_s]} $step_hz ${ten_run[shift_s]} ${ten_run[shift_from_s]} ${ten_run[shift_to_s]}
start=$SECONDS
simulate "$dir/ten_cycles.sp"
ten_seconds=$((SECONDS - start))
ten_minutes=$(minutes_of $ten_seconds)
progress "figures"

# SETTLING
echo "# the phase figures below come from the behavioural settling run, over the 20 cycles before the reference step"
cat "$dir/behavioural_phase.txt"
echo "band = $band"
echo "preset_v = $preset_v"
echo "lock_v = $lock_v"
output_hz=$("$measure" freq "$dir/behavioural.dat" 'v(fdiv)' --level $vmid --from ${settling[output_from_s]} \
  --to $step_time | figure_of freq_hz)
"$measure" output-freq --hz $output_hz --ratio 32

# OSCILLATOR, MODEL AGAINST BEHAVIOURAL
echo "# the model's own curve and the behavioural oscillator at the preset vctrl"
{
  "$measure" tuning --name osc_model --hz $(figure_of lock_freq_hz < "$dir/lock_point.txt") \
    --gain-hz-v $(figure_of lock_gain_hz_v < "$dir/lock_point.txt")
  behavioural_gain_figures "$dir/behavioural_gain.dat"
} | tee "$dir/oscillators.txt"

# POWER AND REFERENCE STEP ON TRANSISTORS
echo "# power_mw and the ref_step_* figures come from the ten transistor cycles at 201 MHz"
figure_line "$dir/ten_cycles.log" power_mw
ten=$dir/ten_cycles.dat
early=${ten_run[before_first_s]}       # before the first pump pulse
late=${ten_run[last_middle_s]}         # in the middle of the last cycle
"$measure" ratio "$ten" vdiff 'v(fdiv)' --level $vmid --from $early > "$dir/ratio.txt"
periods=$(figure_of periods < "$dir/ratio.txt")
ratio_min=$(figure_of ratio_min < "$dir/ratio.txt")
ratio_max=$(figure_of ratio_max < "$dir/ratio.txt")
count_ok=$("$measure" count-check --periods $periods --ratio-min $ratio_min --ratio-max $ratio_max \
  --cycles $ten_cycles --ratio 32 | figure_of count_ok)
declare -A correction zero_rise
measure_into correction rise "$ten" 'v(vctrl)' --from $early --to $late
measure_into zero_rise rise "$ten" 'v(xpll.xlpf.zero)' --from $early --to $late
echo "ref_step_periods = $periods"
echo "ref_step_ratio_min = $ratio_min"
echo "ref_step_ratio_max = $ratio_max"
echo "ref_step_count_ok = $count_ok"
echo "ref_step_correction_v = ${correction[rise]}"
echo "ref_step_zero_v = ${zero_rise[rise]}"
echo "ref_step_lock_error_ps = $lock_error_ps"

# AGREEMENT WITH THE MODEL
echo "# phase_step_pct and ref_step_pct compare the model on its own parameter file with the behavioural settling run"
"$measure" agreement "$dir/model_phase_step.txt" "$dir/behavioural.dat" --transistor-zero $b_zero \
  --from 0 --to ${settling[phase_step_to_s]} --baseline initial > "$dir/agreement_phase.txt"
echo "phase_step_pct = $(figure_of agreement_pct < "$dir/agreement_phase.txt")"
echo "phase_step_excursion_mv = $(figure_of excursion_rms_mv < "$dir/agreement_phase.txt")"
"$measure" agreement "$dir/model_reference_step.txt" "$dir/behavioural.dat" --transistor-zero $b_zero \
  --from $model_step_at --to ${settling[reference_step_to_s]} --baseline final \
  > "$dir/agreement_reference.txt"
echo "ref_step_pct = $(figure_of agreement_pct < "$dir/agreement_reference.txt")"
echo "ref_step_excursion_mv = $(figure_of excursion_rms_mv < "$dir/agreement_reference.txt")"

# RUN TIME
echo "behavioural_minutes = $behavioural_minutes"
echo "ten_cycles_minutes = $ten_minutes"
whole_minutes=$("$measure" projection --seconds $ten_seconds --simulated ${ten_run[stop_s]} \
  --feedback-edge $first_feedback --hold $whole_time | figure_of projected_minutes)
echo "# the projection is of a whole-transistor run to ${whole_time} s at the ten cycles' pace"
echo "whole_transistor_projected_minutes = $whole_minutes"
bench_minutes
progress "done"

# The comparison holds only where both sides describe one oscillator.
oscillators=$dir/oscillators.txt
tuning_match=$("$measure" tuning-match --model-ghz $(figure_of osc_model_ghz < "$oscillators") \
  --model-gain-mhz-v $(figure_of osc_model_gain_mhz_v < "$oscillators") \
  --behavioural-ghz $(figure_of osc_behavioural_ghz < "$oscillators") \
  --behavioural-gain-mhz-v $(figure_of osc_behavioural_gain_mhz_v < "$oscillators") | figure_of tuning_match)
if [ $tuning_match != 1 ]; then
  echo "loop: the behavioural oscillator and the model's curve differ by more than 0.5 MHz or 1% of local gain" >&2; exit 1
fi
if [ $count_ok != 1 ]; then
  echo "loop: $ratio_min to $ratio_max output cycles per feedback cycle at 201 MHz, not 32" >&2; exit 1
fi
if [ ${correction[rising]} != 1 ] || [ ${zero_rise[rising]} != 1 ]; then
  echo "loop: vctrl moved by ${correction[rise]} V and the zero node by ${zero_rise[rise]} V at 201 MHz, not up" >&2
  exit 1
fi
