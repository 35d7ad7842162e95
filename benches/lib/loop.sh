# Shared by the loop bench and the whole-transistor loop run: the slice that
# times the detector edges, and the phase and waveform measurements.
# Expects what benches/lib/sim.sh expects, and measure, vmid, band, preset_v,
# release_at and slice_time.

calc() { awk "BEGIN { printf \"%.6e\", $1 }"; }
calc_minutes() { awk "BEGIN { printf \"%.1f\", ($1) / 60 }"; }
minutes_since() { awk -v a=$1 -v b=$(date +%s.%N) 'BEGIN { printf "%.1f", (b - a) / 60 }'; }

# PROGRESS
# A line a stage, with the bench's minutes so far and the stage's projection
# where a slice gives one, in progress.txt and on standard error.
progress() {  # stage [projected_minutes]
  local line
  line=$(printf 'loop %s %6.1f min  %s' "${corner:-}" "$(calc_minutes $SECONDS)" "$1")
  [ -z "${2:-}" ] || line="$line (projected $2 min)"
  echo "$line" >> "$dir/progress.txt"
  echo "$line" >&2
}
value_at() {  # file column time: linear between samples
  awk -v c=$2 -v t=$3 'NR > 1 { if ($1 >= t && n) { printf "%.6f", p + (t - s) * ($c - p) / ($1 - s); done = 1; exit }
    s = $1; p = $c; n = 1 } END { if (!done) exit 1 }' "$1"
}
mean_between() {  # file column from to
  awk -v c=$2 -v a=$3 -v b=$4 'NR > 1 && $1 >= a && $1 <= b { s += $c; n++ } END { if (!n) exit 1; printf "%.6f", s / n }' "$1"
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
# seconds that the deck takes. read_slice then sets first_feedback,
# buffer_delay and slice_seconds. The first edge after release came 237 ps
# late against the edges that follow it at ff_cold, so first_feedback is the
# second edge, where the divider runs as in lock.
timed_simulate() {  # deck: simulate, and write the seconds it took beside the deck
  local start=$(date +%s.%N)
  simulate "$1"
  awk -v a=$start -v b=$(date +%s.%N) 'BEGIN { print b - a }' > "${1%.sp}.seconds"
}
slice_pace() {  # name: seconds per simulated second of a slice run
  awk -v s=$(cat "$dir/$1.seconds") -v w=$slice_time 'BEGIN { printf "%.6e", s / w }'
}
run_slice() {  # name
  write_loop_deck "$dir/$1.sp" $band $preset_v 5e-9 1 $slice_time
  timed_simulate "$dir/$1.sp"
}
read_slice() {  # name
  local buffered_edge
  slice_seconds=$(cat "$dir/$1.seconds")
  first_feedback=$("$measure" edges "$dir/$1.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
  first_feedback=$("$measure" edges "$dir/$1.dat" 'v(fdiv)' --level $vmid --from $(calc "$first_feedback + 1e-9") |
    figure_of first_s)
  buffered_edge=$("$measure" edges "$dir/$1.dat" 'v(fref)' --level $vmid | figure_of first_s)
  buffer_delay=$(calc "$buffered_edge - 5e-9")
}
projection() {  # stop: minutes that a transistor run to stop takes at the slice's pace
  awk -v s=$slice_seconds -v t=$1 -v w=$slice_time 'BEGIN { printf "%.1f", s * t / w / 60 }'
}

# The source delay that puts a reference edge at the detector at a given time.
source_delay() {  # detector_time period
  awk -v t=$1 -v b=$buffer_delay -v p=$2 'BEGIN { d = t - b; while (d > p) d -= p; while (d <= 0) d += p; printf "%.6e", d }'
}
