#!/usr/bin/env bash
# The whole transistor loop leaving standby at the corner's highest lock
# vctrl, with the model's relock beside it: a make target (make standby-exit),
# since one run takes about an hour. STANDBY_TIME is the standby before the
# exit in seconds, 100e-6 unless given.
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run through benches/command.sh, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
corner=${SIGNOFF_CORNER:-}
measure=$root/build/bin/pllmeasure
model=$root/build/bin/pllmodel
for tool in "$measure" "$model"; do
  [ -x "$tool" ] || { echo "standby-exit: $tool is not built (make build)" >&2; exit 1; }
done

standby_s=${STANDBY_TIME:-100e-6}
step=3.1p                     # 50 steps a cycle at 6.4 GHz
ref_delay=1e-9                # first reference edge
exit_lead=1e-9                # vco_en after the reference edge whose logic clock edge leaves STANDBY
restart_cycles=30             # RESTART's timer in the sequencer
after=2e-6                    # the specification's relock time, from the exit

source "$root/benches/lib/blocks.sh"
bench_name=standby-exit
source "$root/benches/lib/loop.sh"

# BLOCKS, LOCK POINT AND MODEL
# The model bench's block measurements and relock points at this corner. The
# deck starts at the vctrl that the model holds at the end of the standby from
# the highest lock point, after the measured leakage, at the release error's
# late end.
: > "$dir/progress.txt"
progress "blocks"
params=$dir/params.txt
measure_blocks "$params"
levels=$("$measure" bench-levels --vdd $vdd --vmid $vmid)
relock_reach_rows "$params" "$dir/relock_points.txt"
band=$(figure_of high_band < "$dir/relock_points.txt")
ref_hz=$(figure_of high_ref_hz < "$dir/relock_points.txt")
progress "model relock"
status=0
"$model" relock "$params" --standby $standby_s > "$dir/model_relock.txt" || status=$?
[ $status = 0 ] || [ $status = 1 ] || { echo "standby-exit: pllmodel relock stopped (status $status)" >&2; exit 1; }
held=$(printf '%.4f' $(figure_of high_max_held_vctrl < "$dir/model_relock.txt"))

# STANDBY AND TABLE
# The tail filter's nodes as the oscillator test circuit leaves them after
# running and then standby_s in standby, and the oscillator table's frequency
# at the held vctrl, against which the restart's offset is taken.
progress "oscillator into standby and at the held vctrl"
write_standby_deck "$dir/standby.sp" $band $held $standby_s
simulate "$dir/standby.sp" & standby_pid=$!
echo "$band $held" > "$dir/held_point.txt"
: > "$dir/held_table.txt"
run_oscillator_points held_point "$dir/held_point.txt" "$dir/held_table.txt" || { wait $standby_pid; exit 1; }
wait $standby_pid
read -r _ _ table_hz _ < "$dir/held_table.txt"
gate=$(figure_line "$dir/standby.log" gate_v | cut -d ' ' -f 3)
gatef=$(figure_line "$dir/standby.log" gatef_v | cut -d ' ' -f 3)

# WHOLE LOOP
times=$("$measure" exit-times --ref-hz $ref_hz --ref-delay $ref_delay --lead $exit_lead \
  --restart-cycles $restart_cycles --after $after)
vco_en=$(figure_of vco_en_s <<< "$times")
release=$(figure_of release_s <<< "$times")
stop=$(figure_of stop_s <<< "$times")
{
  deck_head "gamlock standby exit, band $band, held vctrl $held V"
  loop_lines tail_bypass ".include $root/benches/lib/standby_sources.sp
xsources ref_in b0 b1 b2 b3 t0 t1 t2 pump_en pfd_rst preset vco_en tail_bypass div_release vdd 0 standby_sources
+ params: ref_delay=$ref_delay ref_hz=$ref_hz exit_at=$vco_en arm_at=$(figure_of tail_bypass_s <<< "$times")
+ acquire_at=$release
+ $(band_bits $band)
+ t0=1 t1=1 t2=0"
  cat <<END
* Standby: the filter at the held vctrl, the tail filter where standby left it
.ic v(vctrl)=$held v(xpll.xlpf.zero)=$held v(xpll.xvco.gate)=$gate v(xpll.xvco.gatef)=$gatef
.control
set num_threads=1
save v(fref) v(fdiv) v(vctrl) v(tankp) v(tankn)
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata exit.dat v(fref) v(fdiv) v(vctrl) vdiff
.endc
.end
END
} > "$dir/exit.sp"
progress "whole transistor loop, $after s after the exit"
start=$(date +%s.%N)
simulate "$dir/exit.sp"
echo "run_minutes = $("$measure" elapsed --since $start | figure_of minutes)"

# FIGURES
echo "# whole transistor loop, times from vco_en (the model's from the logic edge leaving STANDBY)"
echo "corner = $corner"
echo "standby_s = $standby_s"
echo "band = $band"
echo "ref_hz = $ref_hz"
echo "start_vctrl_v = $held"
echo "table_hz = $table_hz"
status=0
"$measure" exit-figures "$dir/exit.dat" --level $vmid --vco-en $vco_en --release $release --after $after \
  --table-hz $table_hz || status=$?
[ $status = 0 ] || [ $status = 3 ] || { echo "standby-exit: pllmeasure exit-figures failed" >&2; exit 1; }
measure_phase "$dir/exit.dat" "$dir/phase.txt" --series "$dir/phase_error.txt"
echo "# model, the same lock point at both ends of the release error"
for end in min max; do
  for name in relock_us release_error_ps first_error_ps restart_offset_mhz held_vctrl excursion_mv; do
    echo "model_high_${end}_$name = $(figure_of high_${end}_$name < "$dir/model_relock.txt")"
  done
done
bench_minutes
[ $status = 0 ] || { echo "standby-exit: the transistor loop never settled within 10 ps" >&2; exit 1; }
