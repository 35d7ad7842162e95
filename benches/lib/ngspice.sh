# The one runner of ngspice decks, for the command benches and the hand runners.

# RUNS
# simulate DECK [MEASURE ...] runs the deck in its folder and leaves the log
# beside it. Any ngspice error, aborted analysis or missing vector fails the
# run, and so does every failed measure, because ngspice keeps a failed
# measure's old value and goes on. A measure named after the deck may fail,
# except on a missing vector.
#
# A failed measure shows in one of these forms:
#   Error: measure  NAME  when(WHEN) : out of interval
#   .meas tran NAME ... failed!           (meas tran NAME ... failed! in .control)
#   NAME = failed                         (a param or expr measure)
#   NAME = 0.000000e+00 at= 0.000000e+00  (also with= 0, from= nan, or from after to)
# The last is what max, min, max_at, avg and integ print, without an error, for
# a window outside the run.
#
# A failed gmin stepping is only a warning when source stepping then finds the
# operating point. One that only the transient fallback finds fails the run,
# because a node then floats or has not settled.
simulate() {  # deck [measure that may fail ...]
  local deck log status=0
  deck=$(realpath "$1") || return 1
  log=${deck%.sp}.log
  shift
  # The run's CPU seconds (user and system) go beside the log, so that a
  # bench's cost can be read deck by deck.
  local TIMEFORMAT='%U %S'
  { time (cd "$(dirname "$deck")" && ngspice -b "$(basename "$deck")" < /dev/null > "$log" 2>&1) ; } 2> "${deck%.sp}.cpu" || status=$?
  local found
  found=$(awk -v allowed="$*" '
    function zero(word) { return word ~ /^-?0(\.0*)?(e[-+]?0+)?$/ }
    function measure(name) {
      if (!(name in may_fail) || line ~ /no such vector/) print
    }
    BEGIN { count = split(tolower(allowed), names, " "); for (i = 1; i <= count; i++) may_fail[names[i]] = 1 }

    { line = tolower($0); sub(/^[ \t]+/, "", line); sub(/[ \t\r]+$/, "", line); split(line, word, /[ \t]+/) }

    # FAILED MEASURES
    line ~ /^error: measure / { measure(word[3]); next }
    line ~ /^\.?meas(ure)? .*failed!$/ { measure(word[3]); next }
    line ~ /^measure \047[^\047]*\047 +failed$/ { name = word[2]; gsub(/\047/, "", name); measure(name); next }
    line ~ /^[a-z_][a-z0-9_]* *= *failed$/ { name = line; sub(/ *=.*/, "", name); measure(name); next }
    line ~ /^[a-z_][a-z0-9_]* *= *[^ ]+ +(at|with|from)= *[^ ]+/ {
      result = line; gsub(/ *= */, "=", result); split(result, part, /[ \t]+/)
      value = substr(part[1], index(part[1], "=") + 1)
      name = substr(part[1], 1, index(part[1], "=") - 1)
      split(part[2], place, "="); split(part[3], end, "=")
      empty = place[2] == "nan" || end[2] == "nan"
      empty = empty || zero(value) && (place[1] == "at" || place[1] == "with") && zero(place[2])
      empty = empty || place[1] == "from" && end[1] == "to" && place[2] + 0 > end[2] + 0
      if (empty) measure(name)
      next
    }

    # OPERATING POINT
    line ~ /gmin stepping failed$/ { next }
    line ~ /transient op/ { print; next }

    # ERRORS
    line ~ /^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!?$/ { print; next }
    line ~ /no such vector|no such variable|is not available or has zero length|can\047t parse/ { print; next }
    line ~ /^undefined parameter|ic on non-existent node/ { print; next }
  ' "$log") || { echo "simulate: no log of $deck to check" >&2; return 1; }
  if [ -n "$found" ] || [ $status != 0 ]; then
    echo "ngspice run of $deck failed (exit status $status); see $log" >&2
    if [ -n "$found" ]; then head -n 5 <<< "$found" >&2; else tail -n 5 "$log" >&2; fi
    return 1
  fi
}
