#!/usr/bin/env bash
# The loop bench at one corner as a user runs it (make loop): signoff runs the
# bench, its stages show on the terminal as they start, and a summary ends it.
set -euo pipefail
export LC_ALL=C
corner=${1:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

# CORNER
"$root/benches/lib/header.sh" "$corner" > /dev/null
case $corner in
  tt | ss_hot | ff_cold) ;;
  *) echo "loop_run.sh: the loop bench runs at tt, ss_hot or ff_cold, not at $corner" >&2; exit 2 ;;
esac

# KEPT FILES
# signoff empties its whole run folder at the start of every run, whatever the
# corner, so the files that the summary names are copied into a folder of the
# corner's own when the run ends.
folder=$root/build/signoff/gamlock.sim.loop/spec/loop/$corner
kept=$root/build/loop/$corner
log=$kept/signoff.log
kept_files='command.log progress.txt behavioural.dat behavioural_error.txt ten_cycles.dat
  model_phase_step.txt model_reference_step.txt'
rm -rf "$kept"
mkdir -p "$kept"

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
# Only a progress file written after the start counts, because the folder may
# still hold an earlier run's until signoff empties it.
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

# KEEP
for file in $kept_files; do
  [ ! -f "$folder/$file" ] || cp "$folder/$file" "$kept/"
done

# SUMMARY
figure() {  # name: its last value in command.log
  local name equals value rest found=
  [ -f "$kept/command.log" ] || return 0
  while read -r name equals value rest || [ -n "$name" ]; do
    [ "$name" != "$1" ] || [ "$equals" != "=" ] || found=$value
  done < "$kept/command.log"
  echo "$found"
}
shown() {  # format name: the figure printed with the format
  local value
  value=$(figure "$2")
  if [ -z "$value" ]; then
    echo "(not printed)"
  else
    printf "$1" "$value" 2> /dev/null || echo "$value"
  fi
}
setting() {  # name: its value in the bench script
  local line
  while IFS= read -r line; do
    case $line in "$1="*) line=${line#*=}; echo "${line%%[[:space:]]*}"; return ;; esac
  done < "$root/benches/loop_bench.sh"
}
row_line() {  # row: signoff's first line for the row
  local line
  while IFS= read -r line; do
    case $line in "row $1, "*) echo "$line"; return ;; esac
  done < "$log"
}
verdict() {  # row: met or not met, as signoff judged it
  case $(row_line "$1") in
    "row $1, met"*) echo met ;;
    *) echo "not met" ;;
  esac
}
limit() {  # row: the bound that signoff printed for it
  local pattern='\((at (most|least) [^)]*)\)'
  [[ $(row_line "$1") =~ $pattern ]] && echo "${BASH_REMATCH[1]}" || true
}

shown_row() {  # row figure format unit source
  local value
  [ -n "$(row_line "$1")" ] || return 0
  value=$(shown "$3" "$2")
  printf '%-22s %-10s %-15s %-9s %s\n' "$1" "$value $4" "$(limit "$1") $4" "$(verdict "$1")" "$5"
}

ripple=$(shown %.2f settled_ps)
ratio_min=$(figure ref_step_ratio_min)
ratio_max=$(figure ref_step_ratio_max)
ratio=${ratio_min:-(not printed)}
[ "$ratio_min" = "$ratio_max" ] || ratio="$ratio_min to $ratio_max"
where=${kept#"$root"/}

echo
echo "SUMMARY, loop bench at $corner (one bench under signoff sim, not a sign-off)"
bound=$(limit lock_corners)
if [ -z "$(row_line lock_corners)" ]; then
  echo "Locked: not judged, signoff printed no lock_corners row (see $where/signoff.log)."
elif [ "$(verdict lock_corners)" = met ]; then
  echo "Locked: yes, the settled ripple of $ripple ps is within the ${bound#at most } ps of lock_corners."
else
  echo "Locked: no, the settled ripple of $ripple ps misses lock_corners, $bound ps."
fi
cat <<END

The settling run has the behavioural oscillator and divider, on the model's curve from runs with
the extracted bank, and every other block on transistors from its schematic. It starts with the
feedback $(setting phase_error_ps) ps behind the reference at the detector, and once it has settled the reference
steps from 200 to 201 MHz. Ten reference cycles at 201 MHz then run with every block on
transistors and the extracted bank, started in lock.

END
printf '%-22s %-10s %-15s %-9s %s\n' row figure limit signoff from
shown_row lock_typical settled_ps %.2f ps "settling run"
shown_row lock_corners settled_ps %.2f ps "settling run"
shown_row model_phase_step phase_step_pct %.1f % "model against the settling run"
shown_row model_reference_step ref_step_pct %.1f % "model against the settling run"
shown_row power power_mw %.1f mW "ten transistor cycles"
cat <<END

band                               $(figure band)
output frequency before the step   $(shown %.6f output_ghz) GHz
lock vctrl                         $(shown %.3f lock_v) V
mean phase error                   $(shown %.1f mean_error_ps) ps over the 20 cycles before the step (negative: feedback early)
settled ripple                     $ripple ps, the largest distance from that mean over the same cycles
settling time                      $(shown %.0f settled_at_ns) ns into the settling run, the first reference edge from which
                                   the phase error stays within 10 ps of the mean
ten transistor cycles at 201 MHz   $ratio output cycles per feedback cycle, vctrl up by $(shown %.4f ref_step_correction_v) V
bench time                         $(shown %.1f wall_minutes) min wall, $(shown %.1f cpu_minutes) min CPU

Files in $where, which a run at another corner leaves in place:
  behavioural.dat           settling run and reference step: time, v(ref_in), v(fref), v(fdiv), v(vctrl)
  behavioural_error.txt     phase error of each reference cycle: reference edge (ns), error (ps, positive:
                            feedback late)
  ten_cycles.dat            ten transistor cycles: time, v(ref_in), v(fref), v(fdiv), v(vctrl),
                            v(xpll.xlpf.zero) (the filter's node between R1 and C1), and vdiff, the
                            differential tank voltage v(tankp) - v(tankn)
  model_phase_step.txt      model, phase step: time_s, vctrl_v
  model_reference_step.txt  model, reference step: time_s, vctrl_v
  command.log               every figure that the bench printed
  progress.txt              the stages with their start times
  signoff.log               signoff's output
END
[ $status = 0 ] || echo "signoff sim failed (status $status), see $where/signoff.log"
exit $status
