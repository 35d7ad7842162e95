# Shared by the loop bench and the whole-transistor loop run: the slice that
# times the detector edges, the phase measurement and the progress lines.
# Expects what benches/lib/sim.sh expects, and measure, vmid, band, preset_v
# and slice_time.

slice_delay=5e-9              # reference source delay of every slice
transistor_release_at=4e-9    # div_release 1 ns before the slice's first reference edge, which retimes it
walk_after=0.5e-9             # from the retiming edge until the reference may walk, once the dividers have left reset

# Every 'name = value' line of a pllmeasure run, into an associative array.
measure_into() {  # array subcommand [arguments ...]
  local -n into=$1
  local text name equals value
  shift
  text=$("$measure" "$@") || return 1
  while read -r name equals value; do into[$name]=$value; done <<< "$text"
}

# PROGRESS
# A line a stage, with the bench's name (bench_name, loop unless set), its
# minutes so far and the stage's projection where a slice gives one, in
# progress.txt and on standard error.
minutes_of() {  # seconds
  "$measure" elapsed --seconds $1 | figure_of minutes
}
progress() {  # stage [projected_minutes]
  local line
  line=$(printf '%s %s %6.1f min  %s' "${bench_name:-loop}" "${corner:-}" "$(minutes_of $SECONDS)" "$1")
  [ -z "${2:-}" ] || line="$line (projected $2 min)"
  echo "$line" >> "$dir/progress.txt"
  echo "$line" >&2
}
measure_phase() {  # file output [options]: an unsettled loop (status 3) still gives its figures
  local file=$1 out=$2 status=0
  shift 2
  "$measure" phase "$file" 'v(fref)' 'v(fdiv)' --level $vmid --last 20 "$@" > "$out" || status=$?
  [ $status -eq 0 ] || [ $status -eq 3 ] || { echo "loop: pllmeasure phase failed on $file" >&2; return 1; }
}

# BLOCKS AND PRESET
# The corner's block measurements into the model's parameter file, in a folder
# of their own: the band search of the logic on the oscillator test circuit,
# the chosen band's rows, the pump, filter, detector and divider. Sets params,
# band, vmid and preset_v, where the model's curve of the band crosses
# target_hz. Expects model_tool and target_hz.
loop_blocks() {
  params=$dir/params.txt
  mkdir -p "$dir/blocks"
  [ ! -f "$dir/.spiceinit" ] || cp "$dir/.spiceinit" "$dir/blocks/"
  (dir=$dir/blocks; source "$root/benches/lib/blocks.sh"; measure_blocks "$params" loop $target_hz)
  band=$(figure_of search_band < "$params")
  vmid=$(figure_of vmid < "$params")
  "$model_tool" curve "$params" --band $band --lock-hz $target_hz > "$dir/lock_point.txt"
  preset_v=$(printf '%.4f' $(figure_of lock_vctrl < "$dir/lock_point.txt"))
}

# SLICE
# A short run of the whole transistor deck with the detector held, which gives
# the feedback edges after release, the reference buffer's delay and the
# seconds that the deck takes. read_slice then sets first_feedback and
# buffered_edge, the first reference edge after the buffer, which retimes the
# dividers' release. The first edge after release came 237 ps late against the
# edges that follow it at ff_cold, so first_feedback is the second edge, where
# the divider runs as in lock. Since the release is retimed, the run that
# follows keeps the slice's reference and frequency until its dividers have left
# reset, and walks the reference to its start phase after that (loop-times
# --walk-after).
timed_simulate() {  # deck: simulate, and write the seconds it took beside the deck
  local start=$(date +%s.%N)
  simulate "$1"
  "$measure" elapsed --since $start | figure_of seconds > "${1%.sp}.seconds"
}
run_slice() {  # name [ref_hz]
  write_loop_deck "$dir/$1.sp" $band $preset_v $slice_delay 1 $slice_time ${2:-$reference_hz}
  timed_simulate "$dir/$1.sp"
}
read_slice() {  # name
  first_feedback=$("$measure" next-edge "$dir/$1.dat" 'v(fdiv)' --level $vmid --gap 1e-9 | figure_of next_s)
  buffered_edge=$("$measure" edges "$dir/$1.dat" 'v(fref)' --level $vmid | figure_of first_s)
}
projection() {  # slice stop: minutes that a run to stop takes at the slice's pace
  "$measure" projection --seconds $(< "$dir/$1.seconds") --simulated $slice_time --stop $2 | figure_of projected_minutes
}
