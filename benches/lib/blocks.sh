# Block measurements at the corner for the loop model and the jitter estimate.
# Sourced after root, dir, header, netlist and vdd are set.

source "$root/benches/lib/sim.sh"

measure=${measure:-$root/build/bin/pllmeasure}
window_low_hz=6.24e9
window_high_hz=6.56e9

# INSTANCES
# An instance takes its nodes from the cell's own port list, so a port added
# to a cell reaches every deck here under its own name. Arguments after the
# cell rename ports (port=node).
instance() {  # name cell [port=node ...]
  local name=$1 cell=$2 pair key value port inside=0 first line
  local -a words ports=()
  local -A node=([vss]=0)
  shift 2
  for pair in "$@"; do
    key=${pair%%=*} value=
    [[ $pair != *=* ]] || { value=${pair#*=}; value=${value%%=*}; }
    [ -z "$key" ] || node[$key]=$value
  done

  # The first .subckt line of the cell and its continuation lines
  while read -r -a words; do
    if [ $inside = 1 ] && [ "${words[0]:-}" = + ]; then ports+=("${words[@]:1}"); continue; fi
    inside=0
    [ ${#ports[@]} = 0 ] || break
    first=${words[0]:-}
    [[ ${first,,} == .subckt && ${words[1]:-} == "$cell" ]] && { ports=("${words[@]:2}"); inside=1; }
  done < "$netlist"
  [ ${#ports[@]} != 0 ] || { echo "instance: no subcircuit $cell" >&2; return 1; }

  line=$name
  for port in "${ports[@]}"; do
    [[ $port != *=* ]] || break
    if [ -n "${node[$port]+set}" ]; then line+=" ${node[$port]}"; else line+=" $port"; fi
  done
  echo "$line $cell"
}

# Deck levels from vdd and vmid, as bench-levels prints them
level_of() {  # name
  figure_of "$1" <<< "$levels"
}

level() {  # band bit: its source level
  if [ "$1" = 1 ]; then level_of bit_high_v; else level_of bit_low_v; fi
}

# Rows of the oscillator table ("band vctrl freq amp out_amp") at one point
table_row() {  # table band vctrl
  local band vc rest
  while read -r band vc rest; do
    [[ $band == "$2" && $vc == "$3" ]] && echo "$band $vc $rest"
  done < "$1"
  return 0
}

# OSCILLATOR
# One ngspice process runs every point of the list ("band vctrl" pairs) in the
# oscillator test circuit, each from its own kick. The operating point of every
# point fails plain Newton iteration and is found by gmin stepping, so noopiter
# goes there at once and saves about 100 iterations a point.
write_oscillator_points() {  # file points_file
  local file=$1 points=$2 band vc bit
  {
    deck_head "gamlock oscillator points"
    oscillator_lines 0 $vmid
    echo ".control"
    echo "set num_threads=1"
    echo "option noopiter"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "save v(tankp) v(tankn) v(xosc.clk_out_p) v(xosc.clk_out_n)"
    while read -r band vc; do
      for bit in 0 1 2 3; do echo "alter vb$bit dc = $(level $(( band >> bit & 1 )))"; done
      cat <<END
alter vctl dc = $vc
tran $osc_step $osc_stop 0 $osc_step
let vdiff = v(tankp)-v(tankn)
let vout = v(xosc.clk_out_p)-v(xosc.clk_out_n)
meas tran out_max max vout from=$osc_from to=$osc_stop
echo "point $band $vc out \$&out_max"
wrdata osc_b${band}_v${vc}.dat vdiff
destroy all
END
    done < "$points"
    echo ".endc"
    echo ".end"
  } > "$file"
}

# Appends "band vctrl freq amp out_amp" to the table for every point. The
# points are shared between up to three ngspice processes, which cuts the
# bench's wall time wherever cores are free and costs no CPU.
run_oscillator_points() {  # name points_file table
  local name=$1 points=$2 table=$3 part band vc line pid failed=0 pids=() figures
  for part in 0 1 2; do
    sed -n "$part~3p" "$points" > "$dir/${name}_$part.txt"
    [ -s "$dir/${name}_$part.txt" ] || continue
    write_oscillator_points "$dir/${name}_$part.sp" "$dir/${name}_$part.txt"
    simulate "$dir/${name}_$part.sp" & pids+=($!)
  done
  for pid in "${pids[@]}"; do wait $pid || failed=1; done
  [ $failed = 0 ] || return 1
  for part in 0 1 2; do
    [ -s "$dir/${name}_$part.txt" ] || continue
    while read -r band vc; do
      figures=$(oscillator_measure "$dir/osc_b${band}_v${vc}.dat") || {
        echo "blocks: band $band at $vc V has no settled frequency" >&2; return 1; }
      line=$(point_swing "$dir/${name}_$part.log" $band $vc)
      [ -n "$line" ] || { echo "blocks: no output swing for band $band at $vc V in ${name}_$part.log" >&2; return 1; }
      echo "$band $vc $(figure_of freq_hz <<< "$figures") $(figure_of amp_v <<< "$figures") $line" >> "$table"
    done < "$dir/${name}_$part.txt"
  done
}

point_swing() {  # log band vctrl: the last output swing echoed for the point
  local word band vc out value rest last=
  while read -r word band vc out value rest; do
    [[ $word == point && $band == "$2" && $vc == "$3" ]] && last=$value
  done < <(grep -a -E '^[[:space:]]*point[[:space:]]' "$1")
  echo "$last"
}

# Table rows for every band at vmid and at the ends of the control range that
# it needs (oscillator_ends), then 0.1 V steps in each band wherever its
# frequency lies within 40 MHz of the lock window, so the local gain is
# resolved where the loop can sit. With a band given, only that band's rows are
# run, both ends included, and rows already in the table are kept.
oscillator_table() {  # table [band]
  local table=$1 only=${2:-} band points=$dir/osc_points.txt
  local ends="0.3 $vmid $(level_of vctrl_high_v)" vc
  touch "$table"
  : > "$points"
  if [ -n "$only" ]; then
    for vc in $ends; do
      [ -n "$(table_row "$table" $only $vc)" ] || echo "$only $vc" >> "$points"
    done
    [ ! -s "$points" ] || run_oscillator_points osc_coarse "$points" "$table" || return 1
  else
    for band in $(seq 0 15); do
      [ -n "$(table_row "$table" $band $vmid)" ] || echo "$band $vmid" >> "$points"
    done
    [ ! -s "$points" ] || run_oscillator_points osc_middle "$points" "$table" || return 1
    oscillator_ends osc_ends "$table" || return 1
  fi

  "$measure" window-points "$table" --low $window_low_hz --high $window_high_hz --top $(level_of vctrl_high_v) \
    ${only:+--band $only} > "$points" || return 1
  [ -s "$points" ] || [ -n "$only" ] || { echo "blocks: no band reaches the lock window" >&2; return 1; }
  [ ! -s "$points" ] || run_oscillator_points osc_fine "$points" "$table" || return 1
  [ -n "$only" ] || oscillator_ends osc_ends_late "$table"
}

# Rows of the given bands beyond the control range, from 0 up to 0.3 V and
# from the top of the range up to vdd, in a table of their own, so that no
# figure of the lock window takes them.
oscillator_reach() {  # table band...
  local table=$1 band vc points=$dir/reach_points.txt reach
  shift
  reach=$(level_of reach_vctrl_v) || return 1
  touch "$table"
  : > "$points"
  for band in "$@"; do
    for vc in $reach; do
      [ -n "$(table_row "$table" $band $vc)" ] || echo "$band $vc" >> "$points"
    done
  done
  [ ! -s "$points" ] || run_oscillator_points osc_reach "$points" "$table"
}

# The end rows that the bands need. A band whose vmid run lies beyond the lock
# window and its margin leaves out the end on that side while its next row
# towards the window lies beyond the window too, because the model's curve
# between them never enters the window then. That row may be a fine one, so a
# second call follows the fine runs.
oscillator_ends() {  # name table
  local points=$dir/osc_points.txt
  "$measure" end-points "$2" --vmid $vmid --bottom 0.3 --top $(level_of vctrl_high_v) \
    --low $window_low_hz --high $window_high_hz > "$points" || return 1
  [ ! -s "$points" ] || run_oscillator_points "$1" "$points" "$2"
}

# BAND SEARCH
# As the logic searches: binary from the MSB at vmid, then the neighbour across
# the last decision, and the band whose vmid frequency lies nearer the target
# is kept (pllmeasure band-search). The tool names each band that it still
# needs at vmid, and that band is run before it is asked again. Sets
# search_band. The function runs inside && lists, where errexit is off, so
# every step checks itself.
band_search() {  # table target_hz
  local table=$1 target=$2 step band last=
  while step=$("$measure" band-search "$table" --target $target --vmid $vmid); do
    search_band=$(figure_of search_band <<< "$step" 2> /dev/null) && return 0
    band=$(figure_of run_band <<< "$step") || return 1
    [ "$band" != "$last" ] || { echo "blocks: band $band has no run at vmid in $table" >&2; return 1; }
    last=$band
    echo "$band $vmid" > "$dir/search_$band.txt"
    run_oscillator_points search_$band "$dir/search_$band.txt" "$table" || return 1
  done
  return 1
}

# RESTART
# The oscillator test circuit leaves standby as the logic takes it out. vco_en
# and tail_bypass come from flops through the kit buffers and wires of pll.sp,
# vco_en also enables the first divider and the output buffer, and tail_bypass
# falls restart_hold after vco_en. The run goes on restart_past beyond that, so
# that the step of the opening bypass shows over the reference cycles of the
# release. No kick starts the oscillator. It grows from the simulator's own
# residue once the tail current allows, about 10 ns later than from a seeded
# source of the tank's noise, which moved no row from 0.1 us on by more than
# 40 kHz (hand run at tt).
restart_lead=0.2e-9           # vco_en edge after the standby operating point
restart_hold=0.3e-6           # 30 cycles of the logic clock
restart_past=20e-9            # four reference cycles
restart_window=5e-9
restart_coarse_step=200e-12   # the short run's standby stretch, oscillator stopped

restart_controls() {  # times exit|entry: the flops' sources with 50 ps edges, their buffers and wires
  local times=$1 enable bypass
  local -a words
  enable=$(figure_of vco_en_s <<< "$times")
  bypass=$(figure_of tail_bypass_s <<< "$times")
  echo ".include $stdcells"
  echo ".param enable_at=$enable bypass_at=$bypass"
  if [ "$2" = exit ]; then
    echo "ven en_src 0 pwl(0 0 {enable_at} 0 {enable_at+50p} {vdd})"
    echo "vbypass bypass_src 0 pwl(0 {vdd} {bypass_at} {vdd} {bypass_at+50p} 0)"
  else
    echo "ven en_src 0 pwl(0 {vdd} {enable_at} {vdd} {enable_at+50p} 0)"
    echo "vbypass bypass_src 0 pwl(0 0 {bypass_at} 0 {bypass_at+50p} {vdd})"
  fi
  echo "ren en_src vco_en 200                 \$ logic output flop"
  echo "rbypass bypass_src tail_bypass 200"
  while read -r -a words; do
    case ${words[0]:-} in
      xbuf_vco_en|xbuf_tail_bypass|cw_vco_en|cw_tail_bypass)
        words=("${words[@]/#vss/0}")
        echo "${words[*]}" ;;
    esac
  done < "$root/analog/pll.sp"
}

# The long run starts from the standby operating point. The short run's
# second deck starts from it too, with the tail filter's nodes where the first
# deck left them.
write_restart_deck() {  # file band vctrl [.ic line]
  local file=$1 band=$2 vc=$3 ic=${4:-} line times
  times=$("$measure" restart-times --lead $restart_lead --hold $restart_hold --past $restart_past)
  {
    deck_head "gamlock oscillator restart, band $band, vctrl $vc V"
    restart_controls "$times" exit
    while read -r line; do
      [[ $line == .ic* ]] || echo "$line"
    done < <(oscillator_lines $band $vc en=vco_en_drv tail_bypass=tail_bypass_drv load_en=vco_en_drv)
    [ -z "$ic" ] || echo "$ic"
    cat <<END
.control
set num_threads=1
option noopiter
save v(tankp) v(tankn) v(vco_en_drv) v(tail_bypass_drv)
tran $osc_step $(figure_of stop_s <<< "$times") 0 $osc_step
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat vdiff v(vco_en_drv) v(tail_bypass_drv)
.endc
.end
END
  } > "$file"
}

# The short run's first deck: the oscillator from its kick, then standby
# until the exit. Once the tank has stopped, nothing moves faster than the tail
# filter, so the deck lets ngspice take steps up to restart_coarse_step.
write_standby_deck() {  # file band vctrl standby_s
  local file=$1 band=$2 vc=$3 times stop
  times=$("$measure" standby-times --running $osc_stop --standby $4)
  stop=$(figure_of stop_s <<< "$times")
  {
    deck_head "gamlock oscillator into standby, band $band, vctrl $vc V"
    restart_controls "$times" entry
    oscillator_lines $band $vc en=vco_en_drv tail_bypass=tail_bypass_drv load_en=vco_en_drv
    cat <<END
.control
set num_threads=1
option noopiter
save v(tankp) v(tankn) v(xosc.xvco.gate) v(xosc.xvco.gatef)
tran $osc_step $stop 0 $restart_coarse_step
meas tran gate_v find v(xosc.xvco.gate) at=$stop
meas tran gatef_v find v(xosc.xvco.gatef) at=$stop
echo "gate_v = \$&gate_v"
echo "gatef_v = \$&gatef_v"
.endc
.end
END
  } > "$file"
}

# Rows "restart STANDBY_S TIME_S OFFSET_HZ" after a long and a short standby
# at one point. The long run starts in standby. The short one runs the
# oscillator first, then standby until the exit, and its restart starts from
# where the tail filter was left. Each run's settled frequency is set beside
# the oscillator table's run at the same point and step.
restart_long_s=100e-6
restart_short_s=0.25e-6

restart_rows() {  # band vctrl rows_file
  local band=$1 vc=$2 rows=$3 pid failed=0 gate gatef table_hz figures run
  write_restart_deck "$dir/restart_long.sp" $band $vc
  simulate "$dir/restart_long.sp" & pid=$!
  write_standby_deck "$dir/standby_short.sp" $band $vc $restart_short_s
  if simulate "$dir/standby_short.sp"; then
    gate=$(figure_line "$dir/standby_short.log" gate_v | cut -d ' ' -f 3)
    gatef=$(figure_line "$dir/standby_short.log" gatef_v | cut -d ' ' -f 3)
    write_restart_deck "$dir/restart_short.sp" $band $vc ".ic v(xosc.xvco.gate)=$gate v(xosc.xvco.gatef)=$gatef"
    simulate "$dir/restart_short.sp" || failed=1
  else
    failed=1
  fi
  wait $pid || failed=1
  [ $failed = 0 ] || { echo "blocks: the restart runs failed" >&2; return 1; }
  echo "$band $vc" > "$dir/restart_point.txt"
  : > "$dir/restart_table.txt"
  run_oscillator_points restart_point "$dir/restart_point.txt" "$dir/restart_table.txt" || return 1

  read -r _ _ table_hz _ < "$dir/restart_table.txt"
  [ -n "$table_hz" ] || { echo "blocks: no oscillator run at the restart point" >&2; return 1; }
  : > "$rows"
  for run in "long $restart_long_s" "short $restart_short_s"; do
    set -- $run
    figures=$("$measure" restart-offsets "$dir/restart_$1.dat" --level $(level_of half_v) --standby $2 \
      --window $restart_window --table-hz $table_hz) || return 1
    echo "$figures" > "$dir/restart_$1.txt"
    grep '^restart ' <<< "$figures" >> "$rows"
  done
}

# LEAKAGE ON VCTRL
# Every block on vctrl as standby leaves it: the pump tristated behind the
# detector (pump_en low, pfd_rst high), the preset off, and the oscillator off
# with its bypass closed and its tank held at vdd by the coil. vctrl is swept
# from 0 to vdd in leak_step steps, and vdd is added where the step does not
# divide it.
leak_step=0.05

write_leak_deck() {  # file
  {
    deck_head "gamlock leakage on vctrl in standby"
    cat <<END
.include $stdcells
$(instance xbias bias)
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load
$(instance xvarbias varbias)
$(instance xpfd pfd ref=0 fb=0 rst=vdd en=0)
$(instance xcp cp ib=ib_cp trim0=vdd trim1=vdd trim2=0)
$(instance xlpf lpf preset=0)
$(instance xvco vco ib=ib_vco en=0 tail_bypass=vdd)
xcoil tankp tankn vdd coil
cw_vctrl vctrl 0 20f                  \$ the top level's vctrl wire estimate
vhold vctrl 0 0
.control
set num_threads=1
dc vhold 0 $vdd $leak_step
let sweep = v(vctrl)
let source = i(vhold)
let k = 0
while k < length(sweep)
  let level = sweep[k]
  let current = source[k]
  echo "leak_source \$&level \$&current"
  let k = k + 1
end
let last = sweep[length(sweep) - 1]
if last < $vdd - 1e-6
  alter vhold dc = $vdd
  op
  let current = i(vhold)
  echo "leak_source $vdd \$&current"
end
.endc
.end
END
  } > "$1"
}

# DIVIDER CHAIN
# The oscillator with the whole divider, as the loop has it, for the divider's
# own timing.
divider_chain_cells() {
  cat <<END
$(instance xbias bias)
$(instance xvarbias varbias)
$(instance xvco vco ib=ib_vco en=vdd tail_bypass=0)
$(instance xbank bank)
xcoil tankp tankn vdd coil
$(instance xdiv1 cmldiv_a inp=tankp inn=tankn outp=div1p outn=div1n ib=ib_div1 en=vdd)
$(instance xbuf outbuf inp=tankp inn=tankn outp=clk_out_p outn=clk_out_n ib=ib_buf en=vdd)
xload clk_out_p clk_out_n vdd_load 0 adc_clock_load
xunused4 ib_cp 0 bias_load
cw_tankp tankp 0 8f                   $ the top level's tank wire estimate
cw_tankn tankn 0 8f
cw_vctrl vctrl 0 20f
vctl vctrl_source 0 $vmid
rctl vctrl_source vctrl 8.8k
cctl vctrl 0 1.2p                     $ the filter's C2; the varactors bring their own
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0
END
}

# BIAS AND PUMP
write_pump_deck() {  # file
  local file=$1 vc
  {
    deck_head "gamlock pump currents and noise, fed from the bias block"
    cat <<END
.include $stdcells
$(instance xbias bias)
xunused1 ib_vco 0 bias_load
xunused2 ib_div1 0 bias_load
xunused3 ib_div2 0 bias_load
xunused4 ib_c2s 0 bias_load
xunused5 ib_buf 0 bias_load
$(instance xcp cp ib=ib_cp trim0=t0 trim1=t1 trim2=t2)
vupb upb_src 0 {vdd}
vdnb dnb_src 0 {vdd}
voff turnoff_src 0 0
voffb turnoffb_src 0 {vdd}
rupb upb_src upb 1k
rdnb dnb_src dnb 1k
roff turnoff_src turnoff 1k
roffb turnoffb_src turnoffb 1k
* reset trim code 3
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
vhold hold 0 $vmid ac 1
rsense hold vctrl 1 noisy=0           $ current sense for .noise
.control
set num_threads=1
END
    for vc in $pump_points; do
      cat <<END
alter vhold dc = $vc
alter vupb dc = 0
alter vdnb dc = $vdd
op
let up_a = i(vhold)
echo "pump_up $vc \$&up_a"
destroy all
alter vupb dc = $vdd
alter vdnb dc = 0
op
let down_a = -i(vhold)
echo "pump_down $vc \$&down_a"
destroy all
END
    done
    # Both switches on at vmid, as during the reset pulse in lock.
    cat <<END
alter vhold dc = $vmid
alter vupb dc = 0
alter vdnb dc = 0
op
noise v(vctrl,hold) vhold dec 20 1k 1g
setplot noise1
set wr_singlescale
wrdata pump_noise.dat onoise_spectrum
.endc
.end
END
  } > "$file"
}

# DETECTOR AND PUMP
# The reference reaches the detector through refbuf with the clk_logic stage
# beside it, and the feedback through the last divider stage with the div64
# stage beside it, so both inputs have their own edges and loads. vctrl is held
# at vmid, and the pump charge is taken over one reference cycle. The divider
# clock's first edge is at time zero, because the deck sits at its operating
# point until then and a lead time costs steps without moving a figure.
detector_paths() {
  cat <<END
vref ref_src 0 pulse(0 {vdd} {ref_delay} 150p 150p {2.5n-150p} 5n)
rref ref_src ref_in 50                     $ pin driver impedance
$(instance xrefbuf refbuf in=ref_in out=fref)
xbuf_clk_logic fref_logic fref vdd 0 sg13g2_buf_1
$(instance xclk_logic tspc2 clk=fref_logic q=clk_logic rst=0)
cw_fref fref 0 15f
vclk clk_src 0 pulse(0 {vdd} 0 150p 150p {1.25n-150p} 2.5n)
rclk clk_src clk_in 50
$(instance xclkbuf refbuf in=clk_in out=div16)
vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rrst rst_src div_rst 200
$(instance xdiv32 tspc2 clk=div16 q=fdiv rst=div_rst)
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
$(instance xdiv64 tspc2 clk=fdiv_logic q=div64 rst=div_rst)
cw_div64 div64 0 20f
cw_fdiv fdiv 0 15f
END
}

write_detector_deck() {  # file ref_delay
  local file=$1 delay=$2 half=$(level_of half_v) low=$(level_of low_v) high=$(level_of high_v)
  {
    deck_head "gamlock detector and pump, reference at $delay s"
    cat <<END
.include $stdcells
.param ref_delay=$delay
$(instance xbias bias)
xunused1 ib_vco 0 bias_load
xunused2 ib_div1 0 bias_load
xunused3 ib_div2 0 bias_load
xunused4 ib_c2s 0 bias_load
xunused5 ib_buf 0 bias_load
$(detector_paths)
$(instance xpfd pfd ref=fref fb=fdiv rst=div_rst en=vdd)
$(instance xcp cp ib=ib_cp trim0=vdd trim1=vdd trim2=0)
vhold hold 0 $vmid
rsense hold vctrl 1
.control
set num_threads=1
save v(fref) v(fdiv) v(ref_in) v(xcp.upgate) v(xcp.dngate) i(vhold)
tran 5p 15.5n 0 5p
meas tran t_fdiv when v(fdiv)=$half rise=1 td=11.5n
let from = t_fdiv - 2.5n
let to = t_fdiv + 2.5n
meas tran t_fref when v(fref)=$half rise=1 td=\$&from
let pin_from = t_fref - 1n
let edge_from = min(t_fref, t_fdiv) - 0.5n
meas tran t_pin when v(ref_in)=$half rise=1 td=\$&pin_from
meas tran charge integ i(vhold) from=\$&from to=\$&to
meas tran up_on when v(xcp.upgate)=$half fall=1 td=\$&edge_from
meas tran up_off when v(xcp.upgate)=$half rise=1 td=\$&edge_from
meas tran dn_on when v(xcp.dngate)=$half rise=1 td=\$&edge_from
meas tran dn_off when v(xcp.dngate)=$half fall=1 td=\$&edge_from
* Each edge's slope over 30 to 70 % of vdd. ngspice's deriv fits a
* polynomial at every point and leaves a stale one where two points coincide
* ("ft_polyfit failed"), which happened at ss_hot.
meas tran fref_low when v(fref)=$low rise=1 td=\$&from
meas tran fref_high when v(fref)=$high rise=1 td=\$&fref_low
meas tran fdiv_low when v(fdiv)=$low rise=1 td=11.5n
meas tran fdiv_high when v(fdiv)=$high rise=1 td=\$&fdiv_low
meas tran gate_low when v(xcp.dngate)=$low rise=1 td=\$&edge_from
meas tran gate_high when v(xcp.dngate)=$high rise=1 td=\$&gate_low
meas tran pin_low when v(ref_in)=$low rise=1 td=\$&pin_from
meas tran pin_high when v(ref_in)=$high rise=1 td=\$&pin_low
let slope_fref = ($high-$low)/(fref_high-fref_low)
let slope_fdiv = ($high-$low)/(fdiv_high-fdiv_low)
let slope_gate = ($high-$low)/(gate_high-gate_low)
let slope_pin = ($high-$low)/(pin_high-pin_low)
let offset_s = t_fdiv - t_fref
let both_on_s = min(up_off, dn_off) - max(up_on, dn_on)
let ref_path_s = t_fref - t_pin
* The net current's first moment over the cycle, which the up switch's lag
* behind the down switch gives at zero charge, and the centroid of its
* magnitude after the feedback edge, which places the pulses in time.
let weighted = (time - t_fref)*i(vhold)
meas tran moment integ weighted from=\$&from to=\$&to
let magnitude = abs(i(vhold))
let magnitude_weighted = (time - t_fdiv)*magnitude
meas tran magnitude_charge integ magnitude from=\$&from to=\$&to
meas tran magnitude_moment integ magnitude_weighted from=\$&from to=\$&to
let centroid_s = magnitude_moment/magnitude_charge
echo "moment_cs = \$&moment"
echo "centroid_s = \$&centroid_s"
echo "offset_s = \$&offset_s"
echo "charge_c = \$&charge"
echo "both_on_s = \$&both_on_s"
echo "ref_path_s = \$&ref_path_s"
echo "slope_fref = \$&slope_fref"
echo "slope_fdiv = \$&slope_fdiv"
echo "slope_gate = \$&slope_gate"
echo "slope_pin = \$&slope_pin"
.endc
.end
END
  } > "$file"
}

detector_run() {  # name ref_delay: prints the run's figures
  write_detector_deck "$dir/$1.sp" "$2"
  simulate "$dir/$1.sp"
  grep -E '^[a-z_]+ = ' "$dir/$1.log"
}

# DIVIDER
# The whole divider runs from the oscillator at the lock point. The first
# fdiv edge after release is traced back stage by stage to the tank edge that
# caused it: TSPC stages on their clock's rising edge, C2S on its input's
# rising difference, CML stages on their input's falling difference.
write_divider_deck() {  # file band vctrl
  local file=$1 band=$2 vc=$3 bit half=$(level_of half_v)
  {
    deck_head "gamlock divider from the oscillator, band $band, vctrl $vc V"
    echo ".include $stdcells"
    divider_chain_cells
    cat <<END
$(instance xdiv2 cmldiv_b inp=div1p inn=div1n outp=div2p outn=div2n ib=ib_div2 en=vdd)
$(instance xc2s c2s inp=div2p inn=div2n out=div4 ib=ib_c2s)
cw_div1p div1p 0 4f
cw_div1n div1n 0 4f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div4 div4 0 5f
vrelease release_src 0 pwl(0 0 4.5n 0 4.55n {vdd})
rrelease release_src div_release 200
xrelease div_rst div_release vdd 0 sg13g2_inv_2
$(instance xdiv8 tspc2 clk=div4 q=div8 rst=div_rst)
$(instance xdiv16 tspc2 clk=div8 q=div16 rst=div_rst)
$(instance xdiv32 tspc2 clk=div16 q=fdiv rst=div_rst)
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
$(instance xdiv64 tspc2 clk=fdiv_logic q=div64 rst=div_rst)
cw_div64 div64 0 20f
cw_fdiv fdiv 0 15f
xlatch fdiv latch_qb 0 vdd 0 pfd_latch             $ detector input
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.control
set num_threads=1
$(for bit in 0 1 2 3; do echo "alter vb$bit dc = $(level $(( band >> bit & 1 )))"; done)
alter vctl dc = $vc
save v(tankp) v(tankn) v(div1p) v(div1n) v(div2p) v(div2n) v(div4) v(div8) v(div16) v(fdiv) v(div_release)
tran $osc_step 8n 0 $osc_step
meas tran t_release when v(div_release)=$half rise=1
meas tran fdiv_low when v(fdiv)=$(level_of rise_low_v) rise=1 td=\$&t_release
meas tran fdiv_high when v(fdiv)=$(level_of rise_high_v) rise=1 td=\$&fdiv_low
let fdiv_rise_s = fdiv_high-fdiv_low
echo "fdiv_rise_s = \$&fdiv_rise_s"
meas tran c2s_input_v avg v(div2p) from=3n to=7n
* Slopes over 30 to 70 % of vdd and over -50 to +50 mV of the CML swing,
* which leave out ngspice's deriv (see the detector deck).
meas tran div4_low when v(div4)=$(level_of low_v) rise=1 td=3n
meas tran div4_high when v(div4)=$(level_of high_v) rise=1 td=\$&div4_low
let slope_div4 = $(level_of swing_v)/(div4_high-div4_low)
let div2_diff = v(div2p)-v(div2n)
meas tran div2_low when div2_diff=-0.05 rise=1 td=3n
meas tran div2_high when div2_diff=0.05 rise=1 td=\$&div2_low
let slope_div2 = 0.1/(div2_high-div2_low)
echo "c2s_input_v = \$&c2s_input_v"
echo "slope_div4 = \$&slope_div4"
echo "slope_div2 = \$&slope_div2"
echo "t_release = \$&t_release"
let tank = v(tankp)-v(tankn)
let div1 = v(div1p)-v(div1n)
let div2 = v(div2p)-v(div2n)
set wr_singlescale
set wr_vecnames
wrdata divider.dat tank div1 div2 v(div4) v(div8) v(div16) v(fdiv)
.endc
.end
END
  } > "$file"
}

trace_divider() {  # wrdata file release: prints tank-to-fdiv delay and release latency figures
  "$measure" divider-trace "$1" --release "$2" --level $(level_of half_v)
}

# RELEASE FROM STANDBY
# The path from the reference pin to the first feedback edge at the detector
# after the logic releases the dividers and the detector: the retiming
# flip-flops and the release delay as in pll.sp, the divider stages and their
# loads, fed by the CML dividers from a sine that stands for the tank at the
# lock point's amplitude. The CML dividers take the tank through their coupling
# capacitors, so the sine's common mode is the coil's centre tap, vdd. The tank
# runs at exactly 32 reference periods, and each run moves the reference by an
# offset within one period of the 1.6 GHz clock. C2S's coupling settles its duty
# within about 10 ns, so each run releases at the third reference edge.
release_clock_period=625e-12            # the 1.6 GHz clock that div8 counts, four tank periods at 6.4 GHz
release_resolution=5e-12                # the search ends once the jump lies within this

write_release_deck() {  # file offset tank_amplitude
  local file=$1 offset=$2 amp=$3
  {
    deck_head "gamlock release from standby, reference moved by $offset s"
    cat <<END
.include $stdcells
.param ref_delay={0.5n+$offset}
.param release_at={ref_delay+6n}
$(instance xbias bias)
xunused1 ib_vco 0 bias_load
xunused2 ib_buf 0 bias_load
xunused3 ib_cp 0 bias_load

* TANK AND CML DIVIDERS
vtankp tank_srcp 0 sin({vdd} {$amp/2} 6.4g 0 0 0)
vtankn tank_srcn 0 sin({vdd} {$amp/2} 6.4g 0 0 180)
rtankp tank_srcp tankp 100
rtankn tank_srcn tankn 100
cw_tankp tankp 0 8f
cw_tankn tankn 0 8f
$(instance xdiv1 cmldiv_a inp=tankp inn=tankn outp=div1p outn=div1n ib=ib_div1 en=vdd)
$(instance xdiv2 cmldiv_b inp=div1p inn=div1n outp=div2p outn=div2n ib=ib_div2 en=vdd)
$(instance xc2s c2s inp=div2p inn=div2n out=div4 ib=ib_c2s)
cw_div1p div1p 0 4f
cw_div1n div1n 0 4f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div4 div4 0 5f

* REFERENCE
vref ref_src 0 pulse(0 {vdd} {ref_delay} 150p 150p {2.5n-150p} 5n)
rref ref_src ref_in 50
$(instance xrefbuf refbuf in=ref_in out=fref)
xbuf_clk_logic fref_logic fref vdd 0 sg13g2_buf_1
$(instance xclk_logic tspc2 clk=fref_logic q=clk_logic rst=0)
cw_fref fref 0 15f
cw_clk_logic clk_logic 0 20f

* LOGIC OUTPUTS
* Released together 1 ns after the second reference edge
vpfd pfd_src 0 pwl(0 {vdd} {release_at} {vdd} {release_at+50p} 0)
rpfd pfd_src pfd_rst 200
vrelease release_src 0 pwl(0 0 {release_at} 0 {release_at+50p} {vdd})
rrelease release_src div_release 200
vpump pump_src 0 {vdd}
rpump pump_src pump_en 200
xbuf_pump_en pump_en_drv pump_en vdd 0 sg13g2_buf_1
xbuf_pfd_rst pfd_rst_b pfd_rst vdd 0 sg13g2_inv_1

* RETIMING AND DIVIDER, AS IN PLL.SP
xretime_pfd pfd_run pfd_reset fref_logic vdd pfd_rst_b vdd 0 sg13g2_dfrbp_1
xretime_div div_run div_hold ref_in vdd div_release vdd 0 sg13g2_dfrbp_1
xrelease div_rst div_run vdd 0 sg13g2_inv_2
xdelay_r div_hold div8_rst 0 rhigh w=0.5u l=7.5u
xdelay_c div8_rst 0 0 0 sg13_lv_nmos w=1u l=0.5u
$(instance xdiv8 tspc2_armed clk=div4 q=div8 rst=div8_rst)
$(instance xdiv16 tspc2_set clk=div8 q=div16 rst=div_rst)
$(instance xdiv32 tspc2_set clk=div16 q=fdiv rst=div_rst)
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
$(instance xdiv64 tspc2 clk=fdiv_logic q=div64 rst=div_rst)
cw_div64 div64 0 20f
cw_fdiv fdiv 0 15f
$(instance xpfd pfd ref=fref fb=fdiv rst=pfd_reset en=pump_en_drv)
.control
set num_threads=1
save v(fref) v(fdiv) v(div_release) v(xpfd.clear)
tran 8p 18n 0 8p
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat v(fref) v(fdiv) v(div_release) v(xpfd.clear)
.endc
.end
END
  } > "$file"
}

# The runs of one corner, the first at offset 0, each next where pllmeasure
# release-search puts it, until the jump of the error lies within the
# resolution. Writes release.txt with the extremes.
release_search() {  # tank_amplitude
  local amp=$1 offset=0 run=0 points=$dir/release_points.txt edges search next
  : > "$points"
  : > "$dir/release_runs.txt"
  while [ $run -lt 12 ]; do
    write_release_deck "$dir/release_$run.sp" $offset $amp
    simulate "$dir/release_$run.sp" || return 1
    edges=$("$measure" release-edges "$dir/release_$run.dat" --level $(level_of half_v)) || return 1
    echo "$offset $(figure_of release_error_s <<< "$edges")" >> "$points"
    echo "$run $offset" $edges >> "$dir/release_runs.txt"
    search=$("$measure" release-search "$points" --period $release_clock_period --resolution $release_resolution) ||
      return 1
    next=$(figure_of next_offset_s <<< "$search" 2> /dev/null) || { echo "$search" > "$dir/release.txt"; return 0; }
    offset=$next
    run=$((run + 1))
  done
  echo "blocks: the release search did not converge in 12 runs" >&2
  return 1
}

# NOISE
# The jitter of one edge is the integrated noise voltage over the edge slope at
# the same node. Static stages are biased at their threshold and referred to
# their inputs. A clocked stage has no such point, so it is held in one state
# and the noise of its output node stands in.
write_block_noise_deck() {  # file c2s_input_v
  local file=$1 c2s_input=$2 half=$(level_of half_v) node plot=1
  {
    deck_head "gamlock block noise"
    cat <<END
.include $stdcells
$(instance xbias bias)
xunused0 ib_vco 0 bias_load
vnoise noise_in 0 0 ac 1               $ input of every .noise; the analyses report output noise
rnoise noise_in 0 1k noisy=0
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load

* REFERENCE BUFFER AT ITS THRESHOLD
vnref nref_in 0 $half ac 1
$(instance xnref refbuf in=nref_in out=nref)
xnref_load nref_logic nref vdd 0 sg13g2_buf_1
cw_nref nref 0 15f

* C2S WITH A BALANCED INPUT
vnc2sp nc2s_p 0 $c2s_input ac 1
vnc2sn nc2s_n 0 $c2s_input
$(instance xnc2s c2s inp=nc2s_p inn=nc2s_n out=nc2s ib=ib_c2s)
$(instance xnc2s_load tspc2 clk=nc2s q=nc2s_q rst=vdd)
cw_nc2s nc2s 0 5f

* TSPC STAGE HELD IN RESET
$(instance xntspc tspc2 clk=0 q=ntspc rst=vdd)
xntspc_load ntspc_logic ntspc vdd 0 sg13g2_buf_1
cw_ntspc ntspc 0 15f

* DETECTOR HELD IN RESET, BOTH SWITCHES OFF
$(instance xnpfd pfd ref=0 fb=0 rst=vdd en=vdd upb=nupb dnb=ndnb turnoff=noff turnoffb=noffb)
$(instance xncp cp upb=nupb dnb=ndnb turnoff=noff turnoffb=noffb vctrl=ncp_out ib=ib_cp trim0=vdd trim1=vdd trim2=0)
vncp ncp_out 0 $vmid

* OUTPUT BUFFER WITH A BALANCED INPUT
$(instance xnbuf outbuf inp=vdd inn=vdd outp=nout_p outn=nout_n ib=ib_buf en=vdd)
xnload nout_p nout_n vdd_load 0 adc_clock_load

.control
set num_threads=1
set wr_singlescale
dc vnref 0 $vdd 0.5m
meas dc threshold when v(nref)=$half rise=1
set threshold = "\$&threshold"
alter vnref dc = \$threshold
END
    # The static stages are referred to their inputs, where the edge is slowest.
    echo "noise v(nref) vnref dec 10 1k 100g"
    echo "setplot noise1"
    echo "wrdata noise_refbuf.dat inoise_spectrum"
    echo "noise v(nc2s) vnc2sp dec 10 1k 100g"
    echo "setplot noise3"
    echo "wrdata noise_c2s.dat inoise_spectrum"
    plot=5
    for node in "v(ntspc) tspc" "v(xncp.dngate) pfd" "v(nout_p,nout_n) outbuf"; do
      set -- $node
      echo "noise $1 vnoise dec 10 1k 100g"
      echo "setplot noise$plot"
      echo "wrdata noise_$2.dat onoise_spectrum"
      plot=$((plot + 2))
    done
    echo ".endc"
    echo ".end"
  } > "$file"
}

integrated_noise() {  # spectrum file [f_max f_min]: V^2 over that range or the whole file
  "$measure" noise-integral "$1" ${2:+--to $2} ${3:+--from $3} | figure_of noise_v2
}

spot_noise() {  # spectrum file frequency: V^2/Hz there
  "$measure" noise-at "$1" --freq $2 | figure_of noise_v2hz
}

# MODEL PARAMETERS
# measure_blocks PARAMS [loop TARGET_HZ] writes the parameter file of the
# corner. The loop form measures what the loop comparison needs: the band that
# the search chooses for the target and that band's oscillator rows, the pump,
# detector, divider and filter. It sets lock_band. The full form adds the
# restart, the leakage on vctrl and the oscillator rows beyond the control
# range. They are taken at the lock point and in the lock band unless the
# caller sets restart_band and restart_vctrl, or reach_bands (a list), first.
measure_blocks() {
  local params=$1 search_target=
  if [ $# -gt 1 ]; then
    [ "$2" = loop ] && [ -n "${3:-}" ] || { echo "measure_blocks: expected PARAMS [loop TARGET_HZ]" >&2; return 2; }
    search_target=$3
  fi
  [ -x "$measure" ] || { echo "blocks: $measure is not built" >&2; return 1; }
  local reference_hz=200e6 temp_c word value rest
  temp_c=$(while read -r word value rest; do [ "$word" != .temp ] || echo "$value"; done < "$header")
  [ -n "$temp_c" ] || { echo "blocks: no .temp in $header" >&2; return 1; }

  # BIAS
  plain_deck "$root/benches/blocks/bias_op.sp" "$dir/bias_op.sp"
  simulate "$dir/bias_op.sp"
  local measured_vmid levels
  measured_vmid=$(figure_of vmid < "$dir/bias_op.log" 2> /dev/null) || {
    echo "blocks: no vmid in bias_op.log" >&2; return 1; }
  levels=$("$measure" bench-levels --vdd $vdd --vmid "$measured_vmid")
  vmid=$(level_of vmid)

  # PUMP, FILTER AND DETECTOR DECKS
  # They need no oscillator, so they run beside its table.
  local top
  top=$(level_of vctrl_high_v)
  pump_points=$(level_of pump_vctrl_v)
  write_pump_deck "$dir/pump.sp"
  plain_deck "$root/benches/blocks/filter_values.sp" "$dir/filter.sp" vmid=$vmid
  # The first detector run shows where the feedback edge falls. The second puts
  # it 15 ps to the other side of the zero-charge point that a nominal 200 uA
  # pump would give, and zero charge is interpolated between the two. The runs
  # stay apart, because the pump's charge depends on the offsets of the cycles
  # before it. A second point taken later in the first run moved pfd_offset_s
  # by up to 0.38 ps.
  local guess=2.6e-9
  detector_runs() {
    local first offset charge delay
    first=$(detector_run detector_1 $guess) || return 1
    echo "$first" > "$dir/detector_1.txt"
    offset=$(figure_of offset_s <<< "$first") && charge=$(figure_of charge_c <<< "$first") || return 1
    delay=$("$measure" detector-delay --delay $guess --offset $offset --charge $charge --pump 200e-6 --step 15e-12 |
      figure_of ref_delay_s) || return 1
    detector_run detector_2 $delay > "$dir/detector_2.txt"
  }
  (simulate "$dir/pump.sp" && simulate "$dir/filter.sp" && detector_runs) &
  local beside=$!

  # OSCILLATOR
  # Without a search, the lock band is the one whose vmid run lies nearest
  # 6.4 GHz, and the lock point is where that band reaches 6.4 GHz.
  local table=$dir/oscillator.txt lock
  : > "$table"
  if [ -n "$search_target" ]; then
    band_search "$table" $search_target && lock_band=$search_band && oscillator_table "$table" $lock_band
  else
    oscillator_table "$table" &&
      lock=$("$measure" lock-point "$table" --vmid $vmid --freq 6.4e9) &&
      lock_band=$(figure_of lock_band <<< "$lock")
  fi || { wait $beside || true; return 1; }
  wait $beside || { echo "blocks: the pump, filter or detector runs failed" >&2; return 1; }

  # OSCILLATOR NOISE
  # At the lock point nearest 6.4 GHz, beside the divider and noise decks. The
  # quick form (8 bias points, 50 steps a cycle in the kick run) reads 0.2 dB
  # above the phase_noise bench's form at tt, and the oscillator carries about
  # 63 fs of the 0.53 ps jitter there.
  local lock_vctrl isf_pid=
  if [ -z "$search_target" ]; then
    if [ ! -f "$root/benches/lib/isf.sh" ]; then
      echo "blocks: benches/lib/isf.sh is missing, so the oscillator noise is not measured" >&2
      return 1
    fi
    source "$root/benches/lib/isf.sh"
    lock_vctrl=$(figure_of lock_vctrl <<< "$lock")
    oscillator_noise_quick $lock_band $lock_vctrl "$dir/oscillator_noise.txt" > "$dir/oscillator_noise.log" 2>&1 &
    isf_pid=$!
  fi

  # RELEASE FROM STANDBY
  # Beside the divider and noise decks, at the lock point's amplitude
  local release_pid= release_amp
  if [ -z "$search_target" ]; then
    release_amp=$("$measure" nearest-amplitude "$table" --band $lock_band --vctrl $lock_vctrl | figure_of amp_v) || {
      echo "blocks: no amplitude of band $lock_band" >&2; wait $isf_pid || true; return 1; }
    release_search $release_amp > "$dir/release.log" 2>&1 &
    release_pid=$!
  fi

  # FILTER
  local name r1_ohm c1_f c2_f preset_ohm preset_zero_ohm
  for name in r1_ohm c1_f c2_f preset_ohm preset_zero_ohm; do
    printf -v $name '%s' "$(figure_line "$dir/filter.log" $name | cut -d ' ' -f 3)"
    [ -n "${!name}" ] || return 1
  done

  # DETECTOR
  local first second offset_1 offset_2 charge_1 charge_2 zero_charge
  first=$(cat "$dir/detector_1.txt"); second=$(cat "$dir/detector_2.txt")
  offset_1=$(figure_of offset_s <<< "$first"); charge_1=$(figure_of charge_c <<< "$first")
  offset_2=$(figure_of offset_s <<< "$second"); charge_2=$(figure_of charge_c <<< "$second")
  zero_charge=$("$measure" zero-charge "$dir/detector_1.txt" "$dir/detector_2.txt") || {
    echo "blocks: pump charge does not follow the feedback edge ($offset_1 s: $charge_1 C, $offset_2 s: $charge_2 C)" >&2
    return 1; }
  at_zero() {  # figure: its value at zero charge, interpolated between the two runs
    figure_of $1 <<< "$zero_charge"
  }
  local pfd_offset pfd_reset ref_path pfd_centroid pfd_moment
  pfd_offset=$(at_zero offset_s)
  pfd_reset=$(at_zero both_on_s)
  pfd_centroid=$(at_zero centroid_s)
  pfd_moment=$(at_zero moment_cs)
  ref_path=$(at_zero ref_path_s)

  # DIVIDER
  write_divider_deck "$dir/divider.sp" $lock_band $vmid
  simulate "$dir/divider.sp"
  local release divider tank_to_fdiv divider_delay
  release=$(figure_line "$dir/divider.log" t_release | cut -d ' ' -f 3)
  divider=$(trace_divider "$dir/divider.dat" "$release")
  echo "$divider" > "$dir/divider.txt"
  figure_line "$dir/divider.log" fdiv_rise_s >> "$dir/divider.txt"
  tank_to_fdiv=$(figure_of tank_to_fdiv_s <<< "$divider")
  divider_delay=$("$measure" divider-delay --tank-to-fdiv $tank_to_fdiv --ref-path $ref_path |
    figure_of divider_delay_s)

  # PARAMETER FILE
  {
    echo "# transistor runs of every block at vdd $vdd V and $temp_c C (benches/lib/blocks.sh)"
    echo "vdd = $vdd"
    echo "temp_c = $temp_c"
    echo "vmid = $vmid"
    echo "vctrl_low = 0.3"
    echo "vctrl_high = $top"
    echo "r1_ohm = $r1_ohm"
    echo "c1_f = $c1_f"
    echo "c2_f = $c2_f"
    echo "preset_ohm = $preset_ohm"
    echo "preset_zero_ohm = $preset_zero_ohm"
    echo "pfd_reset_s = $pfd_reset"
    echo "pfd_offset_s = $pfd_offset"
    echo "pfd_centroid_s = $pfd_centroid"
    echo "pfd_moment_cs = $pfd_moment"
    echo "divider_delay_s = $divider_delay"
    [ -z "$search_target" ] || echo "search_band = $lock_band"
    echo
    echo "# oscillator test circuit, frequency once the amplitude has settled"
    "$measure" oscillator-rows "$table" ${search_target:+--band $lock_band}
    echo
    "$measure" pump-rows "$dir/pump.log"
  } > "$params"
  [ $(grep -c '^pump ' "$params") = $(wc -w <<< "$pump_points") ] || {
    echo "blocks: pump currents missing from pump.log" >&2; return 1; }
  [ -n "$search_target" ] && return 0

  # NOISE
  write_block_noise_deck "$dir/noise.sp" $(figure_line "$dir/divider.log" c2s_input_v | cut -d ' ' -f 3)
  simulate "$dir/noise.sp"
  local slope_pin slope_fdiv slope_gate slope_div2 name
  slope_pin=$(at_zero slope_pin)
  slope_fdiv=$(at_zero slope_fdiv)
  slope_gate=$(at_zero slope_gate)
  slope_div2=$(figure_line "$dir/divider.log" slope_div2 | cut -d ' ' -f 3)
  edge_psd() {  # variance slope edge_rate: one-sided PSD of a white edge sequence
    "$measure" edge-psd --noise $1 --slope $2 --rate $3 | figure_of psd_s2hz
  }

  # Input noise of the static stages is taken from half the reference rate,
  # where the sampled noise folds into a white level, up to 2 GHz, about the
  # bandwidth of their input edges. Below, C2S is AC-coupled and its referred
  # noise grows without reaching the edge, and above, the same holds for both.
  # The divider's edge carries the C2S edge and the three TSPC stages after it.
  local refbuf_v c2s_v tspc_v pfd_v outbuf_v divider_psd
  refbuf_v=$(integrated_noise "$dir/noise_refbuf.dat" 2e9 100e6)
  c2s_v=$(integrated_noise "$dir/noise_c2s.dat" 2e9 100e6)
  tspc_v=$(integrated_noise "$dir/noise_tspc.dat")
  pfd_v=$(integrated_noise "$dir/noise_pfd.dat")
  outbuf_v=$(integrated_noise "$dir/noise_outbuf.dat")
  divider_psd=$("$measure" divider-psd --c2s $c2s_v --c2s-slope $slope_div2 --tspc $tspc_v --tspc-slope $slope_fdiv \
    --tspc-stages 3 --rate $reference_hz | figure_of psd_s2hz)

  # Output buffer edges at the lock point, a sine of the measured amplitude.
  local f_out out_amp slope_out
  read -r _ _ f_out _ out_amp < <(table_row "$table" $lock_band $vmid)
  [ -n "$out_amp" ] || { echo "blocks: no oscillator run in band $lock_band at vmid" >&2; return 1; }
  slope_out=$("$measure" sine-slope --freq $f_out --amp $out_amp | figure_of slope_v_s)

  # The pump is noisy only while both switches are on.
  local white low pump
  white=$(spot_noise "$dir/pump_noise.dat" 10e6)
  low=$(spot_noise "$dir/pump_noise.dat" 10e3)
  pump=$("$measure" pump-noise --white $white --low $low --low-freq 10e3 --both-on $pfd_reset --rate $reference_hz)

  {
    echo
    echo "# noise: simulated device noise, .noise at operating points"
    echo "noise_pump_a2hz = $(figure_of noise_pump_a2hz <<< "$pump")"
    echo "noise_pump_flicker_hz = $(figure_of noise_pump_flicker_hz <<< "$pump")"
    echo "noise_refbuf_s2hz = $(edge_psd $refbuf_v $slope_pin $reference_hz)"
    echo "noise_div_s2hz = $divider_psd"
    echo "noise_pfd_s2hz = $(edge_psd $pfd_v $slope_gate $reference_hz)"
    echo "noise_outbuf_s2hz = $(edge_psd $outbuf_v $slope_out $f_out)"
  } >> "$params"

  # RESTART, LEAKAGE AND REACH
  # Beside the oscillator noise runs
  local point_band=${restart_band:-$lock_band} point_vctrl=${restart_vctrl:-$lock_vctrl}
  local bands=${reach_bands:-$lock_band} reach=$dir/oscillator_reach.txt rows=$dir/restart_rows.txt
  restart_rows $point_band $point_vctrl "$rows" || { wait $isf_pid || true; return 1; }
  write_leak_deck "$dir/leak.sp"
  simulate "$dir/leak.sp" || { wait $isf_pid || true; return 1; }
  : > "$reach"
  oscillator_reach "$reach" $bands || { wait $isf_pid || true; return 1; }

  wait $isf_pid || { cat "$dir/oscillator_noise.log" >&2; echo "blocks: the oscillator noise runs failed" >&2; return 1; }
  wait $release_pid || { cat "$dir/release.log" >&2; echo "blocks: the release runs failed" >&2; return 1; }
  {
    echo
    echo "# release: first feedback edge less its reference edge at the detector over the 1.6 GHz phase,"
    echo "# widened by the width of the search's last step"
    echo "release_error_min_s = $(figure_of release_error_min_s < "$dir/release.txt")"
    echo "release_error_max_s = $(figure_of release_error_max_s < "$dir/release.txt")"
  } >> "$params"

  # The ISF splits out the bias block, the varactor bias ladder and the gate
  # resistors, which reach the frequency by pushing. They form the bias row,
  # referred to vctrl through the local gain at this lock point, and the
  # oscillator row keeps the rest.
  local isf=$dir/oscillator_noise.txt white bias_dbc gain split
  white=$(figure_of pn_white_1mhz_dbc < "$isf")
  bias_dbc=$("$measure" bias-noise "$isf" | figure_of bias_dbc 2> /dev/null) || {
    echo "blocks: no bias sources in $isf" >&2; return 1; }
  gain=$(figure_of lock_gain_hz_v <<< "$lock")
  split=$("$measure" noise-split --white $white --bias $bias_dbc --gain $gain --offset 1e6) || {
    echo "blocks: the bias sources exceed the oscillator's whole 1/f^2 noise in $isf" >&2; return 1; }
  {
    echo "# oscillator: ISF estimate in band $lock_band at $lock_vctrl V, its bias sources moved to noise_bias_v2hz"
    echo "noise_bias_v2hz = $(figure_of noise_bias_v2hz <<< "$split")"
    echo "noise_osc_white_dbc = $(figure_of noise_osc_white_dbc <<< "$split")"
    echo "noise_osc_flicker_hz = $(figure_of pn_flicker_corner_hz < "$isf")"
    echo
    echo "# oscillator test circuit beyond the control range"
    "$measure" oscillator-rows "$reach" || return 1
    echo
    echo "# restart after standby, against the run's own frequency before the bypass opens"
    echo "restart_band = $point_band"
    echo "restart_vctrl = $point_vctrl"
    cat "$rows"
    echo
    echo "# current drawn out of vctrl in standby"
    "$measure" leak-rows "$dir/leak.log" --vdd $vdd || return 1
  } >> "$params"
}

# RELOCK POINTS
# The lock points of the highest and lowest vctrl, where the logic's own
# search leaves the loop over 6.24 to 6.56 GHz, into points_file; their bands
# get oscillator rows from 0 to vdd, where measure_blocks gave the lock band its
# own. Run after measure_blocks on its parameter file.
relock_reach_rows() {  # params points_file
  local params=$1 points=$2 band levels
  local -a bands=()
  "${model:-$root/build/bin/pllmodel}" relock-points "$params" > "$points" || return 1
  for band in $(figure_of high_band < "$points") $(figure_of low_band < "$points"); do
    [ "$band" = "$lock_band" ] || [[ " ${bands[*]} " == *" $band "* ]] || bands+=($band)
  done
  [ ${#bands[@]} -gt 0 ] || return 0
  levels=$("$measure" bench-levels --vdd $vdd --vmid "$(figure_of vmid < "$params")")
  : > "$dir/oscillator_reach_relock.txt"
  oscillator_reach "$dir/oscillator_reach_relock.txt" "${bands[@]}" || return 1
  {
    echo
    echo "# oscillator test circuit beyond the control range, bands of the relock points"
    "$measure" oscillator-rows "$dir/oscillator_reach_relock.txt"
  } >> "$params"
}
