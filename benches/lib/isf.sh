# Oscillator phase noise by the impulse sensitivity function, shared by the
# phase_noise and model benches. Expects root, dir, header, netlist and vdd.

declare -F deck_head > /dev/null || source "$root/benches/lib/sim.sh"
isf_tool=$root/build/bin/pllnoise
measure=${measure:-$root/build/bin/pllmeasure}
[ -x "$isf_tool" ] || { echo "isf: $isf_tool is not built" >&2; exit 1; }

# The varactor taps are read from the test circuit's varbias instance, so that a
# tap added there reaches every deck here. Tap vvarK biases the vco's gates gKp
# and gKn.
isf_taps=$(while read -r -a words; do
    [ "${words[0]:-}" = xvarbias ] || continue
    for word in "${words[@]:1}"; do
      if [[ $word =~ ^vvar[0-9]+$ ]]; then echo -n "$word "; fi
    done
  done < "$root/benches/lib/oscillator_circuit.sp")
[ -n "$isf_taps" ] || { echo "isf: no vvar taps on xvarbias in oscillator_circuit.sp" >&2; exit 1; }
isf_ports="$(for tap in $isf_taps; do echo -n "g${tap#vvar} "; done)tailgate bankbias"

isf_offset_hz=1e6
isf_low_hz=1e5
isf_points=${isf_points:-16}                # frozen bias points over the cycle
isf_kick_charge=5e-15                       # about 2% of the tank's charge swing
isf_kick_width=4e-12
isf_diff_kicks=${isf_diff_kicks:-12}
isf_cm_kicks=${isf_cm_kicks:-8}
isf_kick_spacing=${isf_kick_spacing:-3}     # cycles between kicks
isf_kick_steps=${isf_kick_steps:-100}       # steps a cycle, see below
isf_kick_start=${isf_kick_start:-1.6e-9}
isf_sweep_settle=3e-9
isf_sweep_spacing=1.5e-9

# DECKS
# The oscillator test circuit, with the coil's centre tap fed through vtank to
# read the tank power.
isf_body() {  # band vctrl [port=node ...]
  oscillator_lines "$@" ct=tap
  echo "vtank vdd tap 0"
}

isf_node() {  # slow port: the node that it kicks and reads
  case $1 in
    g*) echo "xosc.xvco.${1}p xosc.xvco.${1}n" ;;
    tailgate) echo xosc.xvco.gatef ;;
    bankbias) echo xosc.vmid ;;
  esac
}

isf_pwl() {  # width: "time charge" lines on stdin -> triangular pulses of those charges
  "$measure" triangle-pwl /dev/stdin --width $1
}

# FREQUENCY
# The standard oscillator run, measured by oscillator_measure.
isf_frequency() {  # band vctrl
  local name=freq_b$1_v$2
  if [ ! -f "$dir/$name.dat" ]; then
    {
      deck_head "gamlock oscillator frequency, band $1, vctrl $2 V"
      isf_body "$1" "$2"
      cat <<END
.control
set num_threads=1
save v(tankp) v(tankn)
tran $osc_step $osc_stop 0 $osc_step
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata $dir/$name.dat vdiff
.endc
.end
END
    } > "$dir/$name.sp"
    simulate "$dir/$name.sp"
  fi
  oscillator_measure "$dir/$name.dat" | figure_of freq_hz
}

# SLOW PORTS
# Charge kicks on the varactor gates (both sides of a group), the tail gate
# and vmid, 1.5 ns apart at 50 steps a cycle. Each node keeps its step for
# several nanoseconds, and the frequency follows it at once.
# The tail gate's step moves the frequency by only 0.3 to 6 MHz, and through the
# amplitude, which takes about 1 ns to follow. The fit therefore reads its
# pushing 30 to 60% low, and any change to the timing here moves the tail
# filter's share by several dB (Phase-noise bench run time, Pushing).
isf_sweep_charge() {  # port: charge of its kick on each node
  case $1 in
    g*) echo 9e-15 ;;
    tailgate) echo 40e-15 ;;
    bankbias) echo 120e-15 ;;
  esac
}

isf_sweep_deck() {  # file band vctrl
  local file=$1 port index=0 node nodes times
  times=($("$measure" sweep-schedule --settle $isf_sweep_settle --spacing $isf_sweep_spacing \
    --ports $(wc -w <<< "$isf_ports") --hold 0.5e-9)) || return 1
  {
    deck_head "gamlock oscillator slow-port kicks, band $2, vctrl $3 V"
    isf_body "$2" "$3"
    for port in $isf_ports; do
      for node in $(isf_node $port); do
        echo "ik_${node##*.} 0 $node pwl($(echo ${times[index]} $(isf_sweep_charge $port) | isf_pwl 10e-12))"
      done
      index=$((index + 1))
    done
    echo ".control"
    echo "set num_threads=1"
    echo "save v(tankp) v(tankn) i(vtank)$(for port in $isf_ports; do for node in $(isf_node $port); do echo -n " v($node)"; done; done)"
    echo "tran $osc_step ${times[index]} 0 $osc_step"
    echo "let vdiff = v(tankp)-v(tankn)"
    isf_swing_lines $isf_sweep_settle
    for port in $isf_ports; do
      nodes=($(isf_node $port))
      if [ ${#nodes[@]} = 2 ]; then
        echo "let $port = (v(${nodes[0]})+v(${nodes[1]}))/2"
      else
        echo "let $port = v(${nodes[0]})"
      fi
    done
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata ${file%.sp}.dat vdiff $isf_ports v(tankp) v(tankn)"
    echo ".endc"
    echo ".end"
  } > "$file"
}

# Amplitude and tank power from 1 ns to the first kick.
isf_swing_lines() {  # end
  cat <<END
meas tran vmax max vdiff from=1n to=$1
meas tran vmin min vdiff from=1n to=$1
meas tran itank avg i(vtank) from=1n to=$1
let amp_v = (vmax-vmin)/2
let tank_power_w = itank*$vdd
echo "amp_v = \$&amp_v"
echo "tank_power_w = \$&tank_power_w"
END
}

# KICK RUN
# Each differential kick lands 1/12 of a cycle later in the cycle than the one
# before, then each common-mode kick 1/8. The run takes 100 steps a cycle, half
# those of a jitter run. Against 200 steps and 4 cycles between kicks the
# estimate moved by at most 0.15 dB at any corner and band (Phase-noise bench
# run time).
isf_kick_deck() {  # file band vctrl period
  local file=$1 node schedule stop step
  schedule=$("$measure" kick-schedule --start $isf_kick_start --period $4 --spacing $isf_kick_spacing \
    --diff $isf_diff_kicks --cm $isf_cm_kicks --charge $isf_kick_charge --steps $isf_kick_steps \
    --kicks "${file%.sp}.kicks") || return 1
  stop=$(figure_of stop_s <<< "$schedule") && step=$(figure_of step_s <<< "$schedule") || return 1
  {
    deck_head "gamlock oscillator kicks, band $2, vctrl $3 V"
    isf_body "$2" "$3"
    echo "ikick_diff tankn tankp pwl($(sed -n 's/^kick diff //p' "${file%.sp}.kicks" | isf_pwl $isf_kick_width))"
    for node in tankp tankn; do
      echo "ikick_$node 0 $node pwl($(sed -n 's/^kick cm //p' "${file%.sp}.kicks" | isf_pwl $isf_kick_width))"
    done
    cat <<END
.control
set num_threads=1
save v(tankp) v(tankn) i(vtank)
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
$(isf_swing_lines $isf_kick_start)
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat vdiff v(tankp) v(tankn)
.endc
.end
END
  } > "$file"
}

# BIAS POINTS
# The tank nodes are held by ideal sources at the kick run's voltages at each
# phase, and every other node takes its operating point there. The sources
# then absorb the noise current that each device pushes into the tank, which
# is the current that the kicks stand for. Slow ports are read at the first
# point only, since their nodes do not follow the cycle. The tank ports are
# read at the oscillation frequency and the offset, and their excess at the
# offset is taken as flicker.
# Every .noise run solves its own operating point, which costs far more than a
# frequency, so each run takes both of its frequencies. A run of two or more
# frequencies ends in its integrated plot, and the densities are in the plot
# before it. The deck writes the figures to their own file, because the log
# interleaves solver notes with them, and pllmeasure noise-table turns them
# into densities by source.
isf_noise_deck() {  # file band vctrl points white_hz [slow]
  local file=$1 white=$5 only=${6:-} table=${1%.sp}.out j phase vp vn port nodes range
  : > "$table"
  {
    deck_head "gamlock oscillator noise at frozen bias points, band $2, vctrl $3 V"
    isf_body "$2" "$3"
    cat <<END
vfp tankp 0 dc 0
vfn tankn 0 dc 0
vin noise_in 0 dc 0 ac 1
rin noise_in 0 1k noisy=0
hdp diff_half 0 vfp 0.5
hdn out_diff diff_half vfn -0.5
hcp cm_half 0 vfp 0.5
hcn out_cm cm_half vfn 0.5
hpp out_p 0 vfp 1
END
    for port in $isf_ports; do
      nodes=($(isf_node $port))
      if [ ${#nodes[@]} = 2 ]; then
        echo "e${port}p ${port}_half 0 ${nodes[0]} 0 0.5"
        echo "e${port}n out_$port ${port}_half ${nodes[1]} 0 0.5"
      else
        echo "e$port out_$port 0 ${nodes[0]} 0 1"
      fi
    done
    echo ".control"
    echo "set num_threads=1"
    echo "set numdgt=10"
    while read -r _ j phase vp vn; do
      echo "alter vfp dc = $vp"
      echo "alter vfn dc = $vn"
      for port in diff cm p $isf_ports; do
        case $port in
          diff|cm|p) [ "$only" != slow ] || continue; range="$isf_offset_hz $white" ;;
          *) [ "$j" = 0 ] || continue; range="$isf_low_hz $isf_offset_hz" ;;
        esac
        echo "noise v(out_$port) vin lin 2 $range 1"
        echo "setplot previous"
        echo "echo block $j $port >> $table"
        echo "print line all >> $table"
        echo "destroy all"
      done
    done < "$4"
    echo ".endc"
    echo ".end"
  } > "$file"
}

# TANK
# Small-signal impedance with the tail off, for Leeson's Q and parallel resistance.
isf_tank_deck() {  # file band vctrl frequency
  local file=$1 span
  span=$("$measure" tank-span --freq $4 --span 0.2) || return 1
  {
    deck_head "gamlock tank impedance, band $2, vctrl $3 V"
    isf_body "$2" "$3" en=0
    cat <<END
iac tankn tankp dc 0 ac 1
.control
set num_threads=1
ac lin 401 $(figure_of from_hz <<< "$span") $(figure_of to_hz <<< "$span")
let zmag = mag(v(tankp)-v(tankn))
meas ac rp_ohm max zmag
let zhalf = rp_ohm/sqrt(2)
meas ac f_low when zmag=\$&zhalf rise=1
meas ac f_high when zmag=\$&zhalf fall=last
let q = sqrt(f_low*f_high)/(f_high-f_low)
echo "rp_ohm = \$&rp_ohm"
echo "q = \$&q"
.endc
.end
END
  } > "$file"
}

# ESTIMATE
# The sweep and the tank impedance that every estimate has of its own. The
# frequency is taken from the sweep before its first kick. Sets the caller's
# frequency, q and rp.
isf_sweep_and_tank() {  # name band vctrl
  local name=$1
  isf_sweep_deck "$dir/${name}_sweep.sp" "$2" "$3"
  simulate "$dir/${name}_sweep.sp" || return 1
  frequency=$("$measure" freq "$dir/${name}_sweep.dat" vdiff --from 1e-9 --to $isf_sweep_settle | figure_of freq_hz) ||
    return 1

  isf_tank_deck "$dir/${name}_tank.sp" "$2" "$3" "$frequency"
  simulate "$dir/${name}_tank.sp" || return 1
  q=$(figure_line "$dir/${name}_tank.log" q | figure_of q) &&
    rp=$(figure_line "$dir/${name}_tank.log" rp_ohm | figure_of rp_ohm)
}

isf_swing() {  # log: sets the caller's amp and power
  amp=$(figure_line "$1" amp_v | figure_of amp_v) && power=$(figure_line "$1" tank_power_w | figure_of tank_power_w)
}

isf_figures() {  # name: the estimate's figures, from its ISF output and the caller's
  local name=$1 temperature keyword value
  temperature=${SIGNOFF_TEMP:-$(while read -r keyword value _; do
    if [ "${keyword,,}" = .temp ]; then echo "$value"; fi
  done < "$header")}
  "$measure" leeson --f0 "$frequency" --q "$q" --amp "$amp" --rp "$rp" --pdc "$power" --offset $isf_offset_hz \
    --temp "$temperature" > "$dir/${name}_leeson.txt" || return 1
  echo "pn_1mhz_dbc = $(figure_of pn_dbc < "$dir/${name}_isf.txt")"
  echo "pn_white_1mhz_dbc = $(figure_of pn_white_dbc < "$dir/${name}_isf.txt")"
  echo "pn_flicker_corner_hz = $(figure_of pn_flicker_corner_hz < "$dir/${name}_isf.txt")"
  echo "leeson_1mhz_dbc = $(figure_of pn_dbc < "$dir/${name}_leeson.txt")"
  echo "freq_hz = $frequency"
  echo "amp_v = $amp"
  echo "tank_power_w = $power"
  echo "tank_q = $q"
  echo "tank_rp_ohm = $rp"
  grep -v '^pn_dbc \|^pn_white_dbc \|^pn_flicker_corner_hz ' "$dir/${name}_isf.txt"
}

# The full estimate at one lock point: sweep, kick run, .noise at the bias
# points and tank impedance.
oscillator_noise() {  # band vctrl out
  local band=$1 vc=$2 out=$3 name=pn_b$1_v$2 frequency amp power q rp cycle white
  local begin=$SECONDS
  isf_sweep_and_tank $name $band $vc || return 1
  cycle=$("$measure" cycle --freq "$frequency") && white=$(figure_of freq_hz <<< "$cycle") || return 1

  isf_kick_deck "$dir/${name}_kicks.sp" "$band" "$vc" "$(figure_of period_s <<< "$cycle")" || return 1
  simulate "$dir/${name}_kicks.sp" || return 1
  isf_swing "$dir/${name}_kicks.log" || return 1
  "$isf_tool" points "$dir/${name}_kicks.dat" --columns 'v(tankp),v(tankn)' --count $isf_points --to $isf_kick_start |
    grep '^point ' > "$dir/${name}_points.txt"
  [ "$(wc -l < "$dir/${name}_points.txt")" = $isf_points ] || { echo "isf: no bias points in $name" >&2; return 1; }

  isf_noise_deck "$dir/${name}_noise.sp" "$band" "$vc" "$dir/${name}_points.txt" "$white"
  simulate "$dir/${name}_noise.sp" || return 1
  "$measure" noise-table "$dir/${name}_noise.out" > "$dir/${name}_noise.txt" || return 1

  "$isf_tool" isf --kick-run "$dir/${name}_kicks.dat" --kicks "$dir/${name}_kicks.kicks" \
    --sweep "$dir/${name}_sweep.dat" --ports "$(echo $isf_ports | tr ' ' ',')" --sweep-from 1e-9 \
    --noise "$dir/${name}_noise.txt" --white "$white" --offset $isf_offset_hz --low $isf_low_hz --points $isf_points \
    --shifts "$dir/${name}_shifts.txt" > "$dir/${name}_isf.txt" || return 1
  {
    isf_figures $name || return 1
    echo "estimate_name = $name"
    echo "white_hz = $white"
    echo "bias_points = $isf_points"
    echo "run_s = $((SECONDS - begin))"
  } > "$out"
}

# The same estimate for a caller that can take a few tenths of a dB, such as
# the model bench's jitter budget: 8 bias points and 50 steps a cycle in the
# kick run.
oscillator_noise_quick() {  # band vctrl out
  local isf_points=8 isf_kick_steps=50
  oscillator_noise "$@"
}

# SHARED TANK RUN
# A band that takes its tank sources from another band's kick run and .noise
# still has its own sweep, its own slow-node noise at one bias point and its
# own tank impedance. The bias point is taken from the sweep's last whole
# cycle before the first kick.
oscillator_slow_noise() {  # band vctrl tank_out out
  local band=$1 vc=$2 tank=$3 out=$4 name=pn_b$1_v$2 frequency amp power q rp tank_name white points
  local begin=$SECONDS
  tank_name=$(figure_of estimate_name < "$tank") && white=$(figure_of white_hz < "$tank") &&
    points=$(figure_of bias_points < "$tank") || return 1
  isf_sweep_and_tank $name $band $vc && isf_swing "$dir/${name}_sweep.log" || return 1

  "$isf_tool" points "$dir/${name}_sweep.dat" --columns 'v(tankp),v(tankn)' --count $points --to $isf_sweep_settle |
    grep '^point 0 ' > "$dir/${name}_slow_points.txt" || { echo "isf: no bias point in $name" >&2; return 1; }
  isf_noise_deck "$dir/${name}_slow.sp" "$band" "$vc" "$dir/${name}_slow_points.txt" "$frequency" slow
  simulate "$dir/${name}_slow.sp" || return 1
  "$measure" noise-table "$dir/${name}_slow.out" > "$dir/${name}_slow.txt" || return 1

  "$isf_tool" isf --kick-run "$dir/${tank_name}_kicks.dat" --kicks "$dir/${tank_name}_kicks.kicks" \
    --sweep "$dir/${name}_sweep.dat" --ports "$(echo $isf_ports | tr ' ' ',')" --sweep-from 1e-9 \
    --noise "$dir/${name}_slow.txt" --tank-noise "$dir/${tank_name}_noise.txt" \
    --white "$white" --offset $isf_offset_hz --low $isf_low_hz --points $points > "$dir/${name}_isf.txt" || return 1
  {
    isf_figures $name || return 1
    echo "run_s = $((SECONDS - begin))"
  } > "$out"
}
