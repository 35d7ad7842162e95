# Oscillator phase noise by the impulse sensitivity function, shared by the
# phase_noise and model benches. Expects root, dir, header, netlist and vdd.

declare -F deck_head > /dev/null || source "$root/benches/lib/sim.sh"
isf_tool=$root/build/bin/pllnoise
measure=${measure:-$root/build/bin/pllmeasure}
[ -x "$isf_tool" ] || { echo "isf: $isf_tool is not built" >&2; exit 1; }

# The varactor taps are read from the varbias subcircuit, so that a tap added
# there reaches every deck here. Tap vvarK biases the vco's gates gKp and gKn.
isf_taps=$(awk 'tolower($1) == ".subckt" && $2 == "varbias" { for (i = 3; i <= NF; i++) if ($i ~ /^vvar[0-9]+$/) print $i }' "$netlist" | tr '\n' ' ')
[ -n "$isf_taps" ] || { echo "isf: no vvar ports on the varbias subcircuit in $netlist" >&2; exit 1; }
isf_ports="$(for tap in $isf_taps; do echo -n "g${tap#vvar} "; done)tailgate bankbias"

isf_offset_hz=1e6
isf_low_hz=1e5
isf_points=16
isf_kick_charge=5e-15         # about 2% of the tank's charge swing
isf_kick_width=4e-12
isf_diff_kicks=12
isf_cm_kicks=8
isf_kick_spacing=4            # cycles between kicks
isf_kick_start=1.6e-9
isf_sweep_settle=3e-9
isf_sweep_spacing=1.5e-9

isf_calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# DECKS
isf_body() {  # band vctrl [enable]
  local band=$1 vc=$2 enable=${3:-vdd} bit
  cat <<END
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xvarbias $isf_taps vdd 0 varbias
xvco tankp tankn vctrl $isf_taps ib_vco $enable vdd 0 vco
xbank tankp tankn band0 band1 band2 band3 vmid vdd 0 bank
vtank vdd tap 0
xcoil tankp tankn tap coil
xdiv1 tankp tankn div1p div1n ib_div1 vdd vdd 0 cmldiv_a
xbuf tankp tankn clk_out_p clk_out_n ib_buf vdd vdd 0 outbuf
xload clk_out_p clk_out_n vdd_load 0 adc_clock_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_cp 0 bias_load
cw_tankp tankp 0 8f                   $ the top level's tank wire estimate
cw_tankn tankn 0 8f
cw_div1p div1p 0 10f                  $ next divider stage, estimate
cw_div1n div1n 0 10f
vctl vctrl_source 0 $vc
rctl vctrl_source vctrl 8.8k noisy=0  $ loop filter, counted in the jitter estimate
cctl vctrl 0 1.2p                     $ C2 holds vctrl as the loop does
END
  for bit in 0 1 2 3; do
    echo "vb$bit band$bit 0 $(( band >> bit & 1 ? 1 : 0 ))"
  done | sed 's/ 1$/ {vdd}/'
}

isf_pwl() {  # width: "time charge" lines on stdin -> triangular pulses of those charges
  awk -v w=$1 'BEGIN { printf "0 0" }
    { printf " %.6g 0 %.6g %.6g %.6g 0", $1 - w / 2, $1, 2 * $2 / w, $1 + w / 2 }'
}

# FREQUENCY
# 50 steps a cycle, frequency over the last 2.5 ns of 4 ns.
isf_frequency() {  # band vctrl
  local name=freq_b$1_v$2
  if [ ! -f "$dir/$name.dat" ]; then
    {
      deck_head "gamlock oscillator frequency, band $1, vctrl $2 V"
      isf_body "$1" "$2"
      cat <<END
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.options method=trap
.control
set num_threads=1
tran 3.1p 4n 0 3.1p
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
  "$measure" freq "$dir/$name.dat" vdiff --from 1.5e-9 | figure_of freq_hz
}

# SLOW PORTS
# Charge kicks on the varactor gates (both sides of a group), the tail gate
# and vmid, 1.5 ns apart at 50 steps a cycle. Each node keeps its step for
# several nanoseconds, and the frequency follows it at once.
isf_sweep_deck() {  # file band vctrl
  local file=$1 port index=0 at node
  {
    deck_head "gamlock oscillator slow-port kicks, band $2, vctrl $3 V"
    isf_body "$2" "$3"
    for port in $isf_ports; do
      at=$(isf_calc "$isf_sweep_settle + $index * $isf_sweep_spacing")
      case $port in
        g*) for node in xvco.${port}p xvco.${port}n; do
              echo "ik_${node#xvco.} 0 $node pwl($(echo $at 9e-15 | isf_pwl 10e-12))"
            done ;;
        tailgate) echo "ik_tailgate 0 xvco.gatef pwl($(echo $at 40e-15 | isf_pwl 10e-12))" ;;
        bankbias) echo "ik_bankbias 0 vmid pwl($(echo $at 120e-15 | isf_pwl 10e-12))" ;;
      esac
      index=$((index + 1))
    done
    echo ".ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)"
    echo ".options method=trap"
    echo ".control"
    echo "set num_threads=1"
    echo "tran 3.1p $(isf_calc "$isf_sweep_settle + $index * $isf_sweep_spacing + 0.5e-9") 0 3.1p"
    echo "let vdiff = v(tankp)-v(tankn)"
    echo "meas tran vmax max vdiff from=1n to=$isf_sweep_settle"
    echo "meas tran vmin min vdiff from=1n to=$isf_sweep_settle"
    echo "meas tran itank avg i(vtank) from=1n to=$isf_sweep_settle"
    echo "let amp_v = (vmax-vmin)/2"
    echo "let tank_power_w = itank*$vdd"
    echo "echo \"amp_v = \$&amp_v\""
    echo "echo \"tank_power_w = \$&tank_power_w\""
    for port in $isf_ports; do
      case $port in
        g*) echo "let $port = (v(xvco.${port}p)+v(xvco.${port}n))/2" ;;
        tailgate) echo "let tailgate = v(xvco.gatef)" ;;
        bankbias) echo "let bankbias = v(vmid)" ;;
      esac
    done
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "wrdata ${file%.sp}.dat vdiff $isf_ports v(tankp) v(tankn)"
    echo ".endc"
    echo ".end"
  } > "$file"
}

# KICK RUN
# 200 steps a cycle. Each differential kick lands 1/12 of a cycle later in
# the cycle than the one before, then each common-mode kick 1/8.
isf_kick_deck() {  # file band vctrl period
  local file=$1 period=$4 k at
  : > "${file%.sp}.kicks"
  at=$isf_kick_start
  for k in $(seq 1 $isf_diff_kicks); do
    echo "kick diff $at $isf_kick_charge" >> "${file%.sp}.kicks"
    at=$(isf_calc "$at + ($isf_kick_spacing + 1 / $isf_diff_kicks) * $period")
  done
  for k in $(seq 1 $isf_cm_kicks); do
    echo "kick cm $at $isf_kick_charge" >> "${file%.sp}.kicks"
    at=$(isf_calc "$at + ($isf_kick_spacing + 1 / $isf_cm_kicks) * $period")
  done
  local stop step
  stop=$(isf_calc "$at + $period")
  step=$(isf_calc "$period / 200")
  {
    deck_head "gamlock oscillator kicks, band $2, vctrl $3 V"
    isf_body "$2" "$3"
    echo "ikick_diff tankn tankp pwl($(awk '$2 == "diff" { print $3, $4 }' "${file%.sp}.kicks" | isf_pwl $isf_kick_width))"
    for node in tankp tankn; do
      echo "ikick_$node 0 $node pwl($(awk '$2 == "cm" { print $3, $4 }' "${file%.sp}.kicks" | isf_pwl $isf_kick_width))"
    done
    cat <<END
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.options method=trap
.control
set num_threads=1
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
meas tran vmax max vdiff from=1n to=$isf_kick_start
meas tran vmin min vdiff from=1n to=$isf_kick_start
meas tran itank avg i(vtank) from=1n to=$isf_kick_start
let amp_v = (vmax-vmin)/2
let tank_power_w = itank*$vdd
echo "amp_v = \$&amp_v"
echo "tank_power_w = \$&tank_power_w"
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
# of the 16 phases, and every other node takes its operating point there. The
# sources then absorb the noise current that each device pushes into the
# tank, which is the current that the kicks stand for. Slow ports are read at
# the first point only, since their nodes do not follow the cycle. The tank
# ports are read at the oscillation frequency and the offset, and their excess
# at the offset is taken as flicker.
isf_noise_deck() {  # file band vctrl points white_hz [slow]
  local file=$1 white=$5 only=${6:-} table=${1%.sp}.out j phase vp vn port frequency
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
      case $port in
        g*) echo "e${port}p ${port}_half 0 xvco.${port}p 0 0.5"
            echo "e${port}n out_$port ${port}_half xvco.${port}n 0 0.5" ;;
        tailgate) echo "etailgate out_tailgate 0 xvco.gatef 0 1" ;;
        bankbias) echo "ebankbias out_bankbias 0 vmid 0 1" ;;
      esac
    done
    echo ".control"
    echo "set num_threads=1"
    while read -r _ j phase vp vn; do
      echo "alter vfp dc = $vp"
      echo "alter vfn dc = $vn"
      [ "$only" = slow ] || for port in diff cm p; do
        for frequency in $white $isf_offset_hz; do
          echo "noise v(out_$port) vin lin 1 $frequency $frequency 1"
          echo "echo block $j $port $frequency >> $table"
          echo "print all >> $table"
          echo "destroy all"
        done
      done
      if [ "$j" = 0 ]; then
        for port in $isf_ports; do
          for frequency in $isf_offset_hz $isf_low_hz; do
            echo "noise v(out_$port) vin lin 1 $frequency $frequency 1"
            echo "echo block $j $port $frequency >> $table"
            echo "print all >> $table"
            echo "destroy all"
          done
        done
      fi
    done < "$4"
    echo ".endc"
    echo ".end"
  } > "$file"
}

# NOISE TABLE
# ngspice prints every device's total and its parts (name_flicker, name_igig
# and so on). A name that extends another name of the block by "_..." is a part.
# The deck writes the figures to their own file, because the log interleaves
# solver notes with them.
# Each device is given a source, and a source belongs either to the tank ports
# or to one slow port, so that nothing is counted twice.
isf_source_of() {  # reads "port device" lines, prints "port device source" or "port device -"
  awk '{
    port = $1; device = $2; source = "-"
    tank = (port == "diff" || port == "cm" || port == "p")
    if (device ~ /^xvco\.xpair/) source = tank ? "pair" : "-"
    else if (device ~ /^xvco\.xtail/) source = tank ? "tail" : "-"
    else if (device ~ /^xvco\.x(diode|pass|off|inv)/) source = port == "tailgate" ? "tail_mirror" : "-"
    else if (device ~ /^xvco\.x(c?filt|bypass|dly|rdelay|cdelay)/) source = port == "tailgate" ? "tail_filter" : "-"
    else if (device ~ /^xbias\.xmid/) source = port == "bankbias" ? "bank_bias" : "-"
    else if (device ~ /^xbias\./) source = port == "tailgate" ? "bias" : "-"
    else if (device ~ /^xvarbias\./) source = port ~ /^g[0-9]+$/ ? "varbias" : "-"
    else if (device ~ /^xvco\.xrb/) source = port ~ /^g[0-9]+$/ ? "varactor_gate" : "-"
    else if (device ~ /^xvco\.x(var|cc)/) source = tank ? "varactor" : "-"
    else if (device ~ /^xbank\./) source = tank ? "bank" : port == "bankbias" ? "bank_bias" : "-"
    else if (device ~ /^xcoil\./) source = tank ? "coil" : "-"
    else if (device ~ /^x(div1|buf|load)\./) source = tank ? "loads" : "-"
    else if (device ~ /^xunused/) source = "-"
    else if (tank) source = "other"
    print port, device, source
  }'
}

isf_noise_table() {  # figures written by the noise deck
  awk '
    function flush(   name, rest, cut, total, device) {
      for (name in value) {
        total = 1
        for (cut = 0; (rest = index(substr(name, cut + 1), "_")) > 0; ) {
          cut += rest
          if (substr(name, 1, cut - 1) in value) { total = 0; break }
        }
        if (!total) continue
        device = name
        if (device ~ /^n\./) { sub(/^n\./, "", device); sub(/\.[^.]*$/, "", device) }
        else sub(/^[a-z]\./, "", device)
        print point, port, frequency, device, value[name] * value[name]
      }
      delete value
    }
    $1 == "block" { flush(); point = $2; port = $3; frequency = $4; next }
    /^onoise_/ && / = / && point != "" {
      split($0, part, " = "); name = substr(part[1], 8)
      if (name != "spectrum") value[name] = part[2] + 0
    }
    END { flush() }' "$1" |
  awk '{ print $2, $4, $1, $3, $5 }' > "${1%.out}.raw"
  awk '{ print $1, $2 }' "${1%.out}.raw" | isf_source_of | paste -d' ' - "${1%.out}.raw" |
    awk '$3 != "-" { print "noise", $6, $1, $7, $3, $2, $8 }'
}

# TANK
# Small-signal impedance with the tail off, for Leeson's Q and parallel resistance.
isf_tank_deck() {  # file band vctrl frequency
  local file=$1
  {
    deck_head "gamlock tank impedance, band $2, vctrl $3 V"
    isf_body "$2" "$3" 0
    cat <<END
iac tankn tankp dc 0 ac 1
.control
set num_threads=1
ac lin 401 $(isf_calc "0.8 * $4") $(isf_calc "1.2 * $4")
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
oscillator_noise() {  # band vctrl out
  local band=$1 vc=$2 out=$3 name=pn_b$1_v$2 frequency period white temperature amp power q rp
  local begin=$SECONDS
  temperature=${SIGNOFF_TEMP:-$(awk 'tolower($1) == ".temp" { print $2 }' "$header")}

  isf_sweep_deck "$dir/${name}_sweep.sp" "$band" "$vc"
  simulate "$dir/${name}_sweep.sp"
  frequency=$("$measure" freq "$dir/${name}_sweep.dat" vdiff --from 1e-9 --to $isf_sweep_settle | figure_of freq_hz)
  period=$(isf_calc "1 / $frequency")
  white=$(isf_calc "$frequency")

  isf_kick_deck "$dir/${name}_kicks.sp" "$band" "$vc" "$period"
  simulate "$dir/${name}_kicks.sp"
  amp=$(figure_line "$dir/${name}_kicks.log" amp_v | figure_of amp_v)
  power=$(figure_line "$dir/${name}_kicks.log" tank_power_w | figure_of tank_power_w)
  "$isf_tool" points "$dir/${name}_kicks.dat" --columns 'v(tankp),v(tankn)' --count $isf_points --to $isf_kick_start |
    grep '^point ' > "$dir/${name}_points.txt"
  [ "$(wc -l < "$dir/${name}_points.txt")" = $isf_points ] || { echo "isf: no bias points in $name" >&2; return 1; }

  isf_noise_deck "$dir/${name}_noise.sp" "$band" "$vc" "$dir/${name}_points.txt" "$white"
  simulate "$dir/${name}_noise.sp"
  isf_noise_table "$dir/${name}_noise.out" > "$dir/${name}_noise.txt"

  isf_tank_deck "$dir/${name}_tank.sp" "$band" "$vc" "$frequency"
  simulate "$dir/${name}_tank.sp"
  q=$(figure_line "$dir/${name}_tank.log" q | figure_of q)
  rp=$(figure_line "$dir/${name}_tank.log" rp_ohm | figure_of rp_ohm)

  "$isf_tool" isf --kick-run "$dir/${name}_kicks.dat" --kicks "$dir/${name}_kicks.kicks" \
    --sweep "$dir/${name}_sweep.dat" --ports "$(echo $isf_ports | tr ' ' ',')" --sweep-from 1e-9 \
    --noise "$dir/${name}_noise.txt" --white "$white" --offset $isf_offset_hz --low $isf_low_hz --points $isf_points \
    --shifts "$dir/${name}_shifts.txt" > "$dir/${name}_isf.txt"
  "$measure" leeson --f0 "$frequency" --q "$q" --amp "$amp" --rp "$rp" --pdc "$power" --offset $isf_offset_hz \
    --temp "$temperature" > "$dir/${name}_leeson.txt"

  {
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
    echo "estimate_name = $name"
    echo "white_hz = $white"
    echo "run_s = $((SECONDS - begin))"
  } > "$out"
}

# SHARED TANK RUN
# A band that takes its tank sources from another band's kick run and .noise
# still has its own sweep, its own slow-node noise at one bias point and its
# own tank impedance. The bias point is taken from the sweep's last whole
# cycle before the first kick.
oscillator_slow_noise() {  # band vctrl tank_out out
  local band=$1 vc=$2 tank=$3 out=$4 name=pn_b$1_v$2 frequency white temperature amp power q rp tank_name
  local begin=$SECONDS
  temperature=${SIGNOFF_TEMP:-$(awk 'tolower($1) == ".temp" { print $2 }' "$header")}
  tank_name=$(figure_of estimate_name < "$tank")

  isf_sweep_deck "$dir/${name}_sweep.sp" "$band" "$vc"
  simulate "$dir/${name}_sweep.sp"
  frequency=$("$measure" freq "$dir/${name}_sweep.dat" vdiff --from 1e-9 --to $isf_sweep_settle | figure_of freq_hz)
  amp=$(figure_line "$dir/${name}_sweep.log" amp_v | figure_of amp_v)
  power=$(figure_line "$dir/${name}_sweep.log" tank_power_w | figure_of tank_power_w)
  "$isf_tool" points "$dir/${name}_sweep.dat" --columns 'v(tankp),v(tankn)' --count $isf_points --to $isf_sweep_settle |
    grep '^point 0 ' > "$dir/${name}_slow_points.txt" || { echo "isf: no bias point in $name" >&2; return 1; }

  isf_noise_deck "$dir/${name}_slow.sp" "$band" "$vc" "$dir/${name}_slow_points.txt" "$frequency" slow
  simulate "$dir/${name}_slow.sp"
  isf_noise_table "$dir/${name}_slow.out" > "$dir/${name}_slow.txt"

  isf_tank_deck "$dir/${name}_tank.sp" "$band" "$vc" "$frequency"
  simulate "$dir/${name}_tank.sp"
  q=$(figure_line "$dir/${name}_tank.log" q | figure_of q)
  rp=$(figure_line "$dir/${name}_tank.log" rp_ohm | figure_of rp_ohm)

  white=$(figure_of white_hz < "$tank")
  "$isf_tool" isf --kick-run "$dir/${tank_name}_kicks.dat" --kicks "$dir/${tank_name}_kicks.kicks" \
    --sweep "$dir/${name}_sweep.dat" --ports "$(echo $isf_ports | tr ' ' ',')" --sweep-from 1e-9 \
    --noise "$dir/${name}_slow.txt" --tank-noise "$dir/${tank_name}_noise.txt" \
    --white "$white" --offset $isf_offset_hz --low $isf_low_hz --points $isf_points > "$dir/${name}_isf.txt"
  "$measure" leeson --f0 "$frequency" --q "$q" --amp "$amp" --rp "$rp" --pdc "$power" --offset $isf_offset_hz \
    --temp "$temperature" > "$dir/${name}_leeson.txt"

  {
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
    echo "run_s = $((SECONDS - begin))"
  } > "$out"
}
