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
  found=$(log_problems "$log" "$@") || { echo "simulate: no log of $deck to check" >&2; return 1; }
  if [ -n "$found" ] || [ $status != 0 ]; then
    echo "ngspice run of $deck failed (exit status $status); see $log" >&2
    if [ -n "$found" ]; then head -n 5 <<< "$found" >&2; else tail -n 5 "$log" >&2; fi
    return 1
  fi
}

# LOG CHECK
# log_problems LOG [MEASURE ...] prints the lines of the log that fail the run.
# grep picks every line that one of the rules below can match, and the rules
# are then taken in order, the first that matches deciding.
log_problems() {  # log [measure that may fail ...]
  local log=$1 name original line result key value place at end to
  local -a words
  local -A may_fail=()
  shift
  [ -r "$log" ] || return 1
  for name in "${@,,}"; do [ -z "$name" ] || may_fail[$name]=1; done

  local quote="'"
  local zero='^-?0(\.0*)?(e[-+]?0+)?$'
  local error_measure='^error: measure '
  local meas_failed='^\.?meas(ure)? .*failed!$'
  local quoted_failed="^measure $quote[^$quote]*$quote +failed$"
  local param_failed='^[a-z_][a-z0-9_]* *= *failed$'
  local empty_result='^[a-z_][a-z0-9_]* *= *[^ ]+ +(at|with|from)= *[^ ]+'
  local errors='^(error|fatal)|simulation\(s\) aborted|timestep too small|failed!?$'
  local missing="no such vector|no such variable|is not available or has zero length|can${quote}t parse"
  local undefined='^undefined parameter|ic on non-existent node'
  local candidate="error|fatal|failed|(at|with|from)=|transient op|aborted|timestep too small|no such"
  candidate+="|is not available|can${quote}t parse|undefined parameter|ic on non-existent"

  # A failed measure fails the run unless it may fail, and a missing vector
  # fails it always.
  failed_measure() {  # name
    [ -n "$1" ] && [ -n "${may_fail[$1]:-}" ] && [[ $line != *"no such vector"* ]] && return
    printf '%s\n' "$original"
  }
  # a word split at '=' into key and value, the value empty without one
  split_word() {  # word
    key=${1%%=*} value=
    [[ $1 != *=* ]] || { value=${1#*=}; value=${value%%=*}; }
  }

  while IFS= read -r original || [ -n "$original" ]; do
    line=${original,,}
    line=${line#"${line%%[! $'\t']*}"}
    line=${line%"${line##*[! $'\t\r']}"}
    read -r -a words <<< "$line"

    # FAILED MEASURES
    if [[ $line =~ $error_measure || $line =~ $meas_failed ]]; then
      failed_measure "${words[2]:-}"
    elif [[ $line =~ $quoted_failed ]]; then
      name=${words[1]:-}
      failed_measure "${name//$quote/}"
    elif [[ $line =~ $param_failed ]]; then
      failed_measure "${line%%[ =]*}"
    elif [[ $line =~ $empty_result ]]; then
      # A result with an empty window: its value and position are zero, a
      # position is nan, or the window starts after it ends.
      result=$line
      while [[ $result == *" ="* || $result == *"= "* ]]; do result=${result//" ="/=}; result=${result//"= "/=}; done
      read -r -a words <<< "$result"
      split_word "${words[0]}"; name=$key result=$value
      split_word "${words[1]:-}"; place=$key at=$value
      split_word "${words[2]:-}"; end=$key to=$value
      if [[ $at == nan || $to == nan ]] || [[ $result =~ $zero && $place =~ ^(at|with)$ && $at =~ $zero ]] ||
         { [ "$place" = from ] && [ "$end" = to ] && printf '%s\n' "$to" "$at" | LC_ALL=C sort -g -C -u; }; then
        failed_measure "$name"
      fi

    # OPERATING POINT
    elif [[ $line == *"gmin stepping failed" ]]; then
      continue
    elif [[ $line == *"transient op"* ]]; then
      printf '%s\n' "$original"

    # ERRORS
    elif [[ $line =~ $errors || $line =~ $missing || $line =~ $undefined ]]; then
      printf '%s\n' "$original"
    fi
  done < <(grep -a -i -E "$candidate" "$log")
}
