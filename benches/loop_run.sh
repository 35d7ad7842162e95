#!/usr/bin/env bash
# The loop bench at one corner as a user runs it (make loop): signoff runs the
# bench, its stages show on the terminal as they start, and a summary ends it.
set -euo pipefail
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
"$root/benches/lib/header.sh" "$corner" > /dev/null
folder=$root/build/signoff/gamlock.sim.loop/spec/loop/$corner
log=$root/build/loop_$corner.log
mkdir -p "$root/build"

# RUN
echo "loop bench at $corner: signoff's output goes to $log"
started=$(date +%s)
# signoff runs in a session of its own, so that an interrupt here stops every
# run under it.
setsid signoff sim signoff/gamlock.toml loop --corner "$corner" > "$log" 2>&1 &
run=$!
follower=
trap 'kill -- -$run 2>/dev/null; [ -z "$follower" ] || kill $follower 2>/dev/null; exit 130' INT TERM

# PROGRESS
# signoff empties the run folder first, so only a progress file written after
# the start counts.
while kill -0 $run 2>/dev/null; do
  if [ -f "$folder/progress.txt" ] && [ "$(stat -c %Y "$folder/progress.txt")" -ge "$started" ]; then
    tail -n +1 -f --pid=$run "$folder/progress.txt" &
    follower=$!
    wait $follower
    break
  fi
  sleep 2
done
status=0
wait $run || status=$?

# SUMMARY
figure() {  # name: its last value in command.log
  local name equals value rest found=
  while read -r name equals value rest || [ -n "$name" ]; do
    [ "$name" != "$1" ] || [ "$equals" != "=" ] || found=$value
  done < "$folder/command.log"
  echo "${found:-(not printed)}"
}
echo
echo "SUMMARY, loop at $corner"
if grep -q '^row lock_corners, met' "$log"; then
  echo "locked: yes, the settled ripple is within the 2 ps of lock_corners"
else
  echo "locked: no, lock_corners is not met (see $log)"
fi
grep -E '^row (lock_typical|lock_corners|model_phase_step|model_reference_step|power)' "$log" || true
if [ -f "$folder/command.log" ]; then
  cat <<END
band                                  $(figure band)
output frequency before the step      $(figure output_ghz) GHz
lock vctrl                            $(figure lock_v) V
mean phase error                      $(figure mean_error_ps) ps (negative: feedback early)
settled ripple (largest distance from the mean, 20 cycles)  $(figure settled_ps) ps
phase error within 10 ps from         $(figure settled_at_ns) ns after the first edge
ten transistor cycles at 201 MHz      $(figure ref_step_ratio_min) to $(figure ref_step_ratio_max) output cycles per feedback cycle, vctrl up by $(figure ref_step_correction_v) V
model against the settling run        $(figure phase_step_pct) % (phase step), $(figure ref_step_pct) % (reference step)
supply power in lock                  $(figure power_mw) mW
bench time                            $(figure wall_minutes) min wall, $(figure cpu_minutes) min CPU

Waveforms in $folder:
  behavioural.dat         settling run and reference step: time, v(ref_in), v(fref), v(fdiv), v(vctrl)
  behavioural_error.txt   phase error of each reference cycle: reference edge in ns, error in ps
  ten_cycles.dat          ten transistor cycles: time, v(ref_in), v(fref), v(fdiv), v(vctrl), v(xpll.xlpf.zero), vdiff
  model_phase_step.txt    model, phase step: time_s, vctrl_v
  model_reference_step.txt  model, reference step: time_s, vctrl_v
END
fi
tail -n 1 "$log"
exit $status
