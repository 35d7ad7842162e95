# Block measurements at the corner for the loop model and the jitter estimate.
# Sourced after root, dir, header, netlist and vdd are set.

source "$root/benches/lib/sim.sh"

blocks_measure=$root/build/bin/pllmeasure
osc_step=3.1p                 # 50 steps a cycle at 6.4 GHz
osc_stop=4.5e-9
osc_from=1.8e-9               # frequency is taken after this
window_low_hz=6.24e9
window_high_hz=6.56e9

calc() { awk "BEGIN { printf \"%.6g\", $1 }"; }

# RUNS
# As simulate, except that warnings are left out of the check. At ff_cold the
# detector's operating point prints "gmin stepping failed" on the way to the
# source stepping that then converges, and a real failure still ends in an
# error or an aborted analysis.
run_deck() {  # deck
  local deck=$1 log=${1%.sp}.log
  if ! (cd "$(dirname "$deck")" && ngspice -b "$deck" > "$log" 2>&1); then
    echo "ngspice failed on $deck; see $log" >&2; tail -n 5 "$log" >&2; return 1
  fi
  if grep -v '^Warning:' "$log" | grep -qiE '^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|failed!?$'; then
    echo "ngspice reported an error in $deck:" >&2
    grep -v '^Warning:' "$log" | grep -iE '^(error|fatal)|aborted|timestep too small|no such vector|failed' | head -n 5 >&2
    return 1
  fi
}

# INSTANCES
# An instance takes its nodes from the cell's own port list, so a port added
# to a cell reaches every deck here under its own name. Arguments after the
# cell rename ports (port=node).
instance() {  # name cell [port=node ...]
  local name=$1 cell=$2; shift 2
  awk -v name="$name" -v cell="$cell" -v renames="$*" '
    BEGIN { n = split(renames, pairs, " ")
            for (i = 1; i <= n; i++) { split(pairs[i], kv, "="); node[kv[1]] = kv[2] }
            if (!("vss" in node)) node["vss"] = "0" }
    tolower($1) == ".subckt" && $2 == cell && !count { inside = 1; for (i = 3; i <= NF; i++) ports[++count] = $i; next }
    inside && $1 == "+" { for (i = 2; i <= NF; i++) ports[++count] = $i; next }
    inside { inside = 0 }
    END {
      if (!count) { print "instance: no subcircuit " cell > "/dev/stderr"; exit 1 }
      line = name
      for (i = 1; i <= count; i++) {
        if (ports[i] ~ /=/) break
        line = line " " ((ports[i] in node) ? node[ports[i]] : ports[i])
      }
      print line " " cell
    }' "$netlist"
}

level() { awk -v v=$vdd -v b=$1 'BEGIN { printf "%.4f", b ? v : 0 }'; }

# OSCILLATOR
# The oscillator with its real loads: bias block and varactor bias, the first
# divider, the output buffer into the converter's clock input. vctrl is held
# through the filter resistor with C2 beside it, so the tank's ripple on vctrl
# is as in the loop.
oscillator_cells() {
  cat <<END
$(instance xbias bias)
$(instance xvarbias varbias)
$(instance xvco vco ib=ib_vco en=vdd)
$(instance xbank bank)
xcoil tankp tankn vdd coil
$(instance xdiv1 cmldiv_a inp=tankp inn=tankn outp=div1p outn=div1n ib=ib_div1 en=vdd)
$(instance xbuf outbuf inp=tankp inn=tankn outp=clk_out_p outn=clk_out_n ib=ib_buf en=vdd)
xload clk_out_p clk_out_n vdd_load 0 adc_clock_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_cp 0 bias_load
cw_tankp tankp 0 8f                   $ the top level's tank wire estimate
cw_tankn tankn 0 8f
cw_div1p div1p 0 10f                  $ next divider stage, estimate
cw_div1n div1n 0 10f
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

# One ngspice process runs every point of the list ("band vctrl" pairs).
write_oscillator_points() {  # file points_file
  local file=$1 points=$2 band vc bit
  {
    deck_head "gamlock oscillator points"
    oscillator_cells
    echo ".ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)"
    echo ".control"
    echo "set num_threads=1"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    while read -r band vc; do
      for bit in 0 1 2 3; do echo "alter vb$bit dc = $(level $(( band >> bit & 1 )))"; done
      cat <<END
alter vctl dc = $vc
tran $osc_step $osc_stop 0 $osc_step
let vdiff = v(tankp)-v(tankn)
let vout = v(clk_out_p)-v(clk_out_n)
meas tran osc_max max vdiff from=$osc_from to=$osc_stop
meas tran out_max max vout from=$osc_from to=$osc_stop
echo "point $band $vc amp \$&osc_max out \$&out_max"
wrdata osc_b${band}_v${vc}.dat vdiff
destroy all
END
    done < "$points"
    echo ".endc"
    echo ".end"
  } > "$file"
}

# Appends "band vctrl freq amp out_amp" to the table for every point. The
# points are shared between three ngspice processes, which cuts the bench's
# wall time wherever cores are free.
run_oscillator_points() {  # name points_file table
  local name=$1 points=$2 table=$3 part band vc f line pid failed=0 pids=()
  for part in 0 1 2; do
    awk -v k=$part 'NR % 3 == k' "$points" > "$dir/${name}_$part.txt"
    [ -s "$dir/${name}_$part.txt" ] || continue
    write_oscillator_points "$dir/${name}_$part.sp" "$dir/${name}_$part.txt"
    run_deck "$dir/${name}_$part.sp" & pids+=($!)
  done
  for pid in "${pids[@]}"; do wait $pid || failed=1; done
  [ $failed = 0 ] || return 1
  for part in 0 1 2; do
    while read -r band vc; do
      f=$("$blocks_measure" freq "$dir/osc_b${band}_v${vc}.dat" vdiff --from $osc_from | figure_of freq_hz)
      line=$(awk -v b=$band -v v=$vc '$1 == "point" && $2 == b && $3 == v { print $5, $7 }' "$dir/${name}_$part.log" | tail -n 1)
      [ -n "$line" ] || { echo "blocks: no amplitude for band $band at $vc V in ${name}_$part.log" >&2; return 1; }
      echo "$band $vc $f $line" >> "$table"
    done < "$dir/${name}_$part.txt"
  done
}

# Table rows for every band at both ends of the control range and vmid, then
# 0.1 V steps in each band wherever its frequency lies within 40 MHz of the
# lock window, so the local gain is resolved where the loop can sit.
oscillator_table() {  # table [band]
  local table=$1 only=${2:-} band points=$dir/osc_points.txt
  local ends="0.3 $vmid $(calc "$vdd - 0.3")"
  : > "$table"
  : > "$points"
  for band in $(seq 0 15); do
    [ -z "$only" ] || [ "$band" = "$only" ] || continue
    for vc in $ends; do echo "$band $vc" >> "$points"; done
  done
  run_oscillator_points osc_coarse "$points" "$table"

  awk -v low=$window_low_hz -v high=$window_high_hz -v top=$(calc "$vdd - 0.3") '
    { v[$1, ++n[$1]] = $2; f[$1, n[$1]] = $3; bands[$1] = 1 }
    function at(b, x,   i) {
      for (i = 1; i < n[b]; i++) if (x <= v[b, i + 1] || i == n[b] - 1) break
      return f[b, i] + (f[b, i + 1] - f[b, i]) * (x - v[b, i]) / (v[b, i + 1] - v[b, i])
    }
    function near_point(b, x,   i) { for (i = 1; i <= n[b]; i++) if (x - v[b, i] < 0.03 && v[b, i] - x < 0.03) return 1; return 0 }
    END {
      for (b in bands) for (x = 0.4; x < top - 0.02; x += 0.1) {
        y = at(b, x)
        if (y > low - 40e6 && y < high + 40e6 && !near_point(b, x)) printf "%d %.2f\n", b, x
      }
    }' "$table" | sort -n -k1,1 -k2,2 > "$points"
  [ -s "$points" ] || { echo "blocks: no band reaches the lock window" >&2; return 1; }
  run_oscillator_points osc_fine "$points" "$table"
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
$(instance xcp cp ib=ib_cp en=pump_en trim0=t0 trim1=t1 trim2=t2)
vup up_src 0 0
vupb upb_src 0 0
vdn dn_src 0 0
vdnb dnb_src 0 0
rup up_src up 1k
rupb upb_src upb 1k
rdn dn_src dn 1k
rdnb dnb_src dnb 1k
ven pump_en 0 {vdd}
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
alter vup dc = $vdd
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $vdd
op
let up_a = i(vhold)
echo "pump_up $vc \$&up_a"
destroy all
alter vup dc = 0
alter vupb dc = $vdd
alter vdn dc = $vdd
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
alter vup dc = $vdd
alter vupb dc = 0
alter vdn dc = $vdd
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

# FILTER
# Two filters side by side: one alone gives R1, C1 and C2 from its admittance,
# the other carries the oscillator on vctrl, whose extra capacitance is the
# varactors' control side and goes into C2.
write_filter_deck() {  # file
  local file=$1
  {
    deck_head "gamlock filter values and preset switch"
    cat <<END
$(instance xbias bias)
$(instance xvarbias varbias)
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load
xunused5 ib_cp 0 bias_load
$(instance xfilter lpf vctrl=alone preset=off)
$(instance xloaded lpf vctrl=vctrl preset=off)
$(instance xvco vco ib=ib_vco en=vdd)
$(instance xbank bank band0=0 band1=0 band2=0 band3=0)
xcoil tankp tankn vdd coil
cw_vctrl vctrl 0 20f
voff off 0 0
vpin pin 0 {vdd}
vfix fix 0 $vmid
rfix1 fix alone 1g noisy=0            $ dc path only
rfix2 fix vctrl 1g noisy=0
iac1 0 alone dc 0 ac 1
iac2 0 vctrl dc 0 ac 1
* vctrl and the zero node are both held 10 mV above vmid, so R1 carries no
* current and each preset switch is measured alone.
$(instance xpreset lpf vctrl=held preset=pin vmid=vmid_src)
vmid_src vmid_src 0 $vmid
vheld held 0 $(calc "$vmid + 0.01")
vzero xpreset.zero 0 $(calc "$vmid + 0.01")
.control
set num_threads=1
op
let preset_ohm = 0.01/(-i(vheld))
let preset_zero_ohm = 0.01/(-i(vzero))
echo "preset_ohm = \$&preset_ohm"
echo "preset_zero_ohm = \$&preset_zero_ohm"
ac lin 1 100meg 100meg
let y_high = 1/v(alone)
let r1_ohm = 1/real(y_high)
let c2_filter = imag(y_high)/(2*pi*100e6)
let c_side = imag(1/v(vctrl) - y_high)/(2*pi*100e6)
let c2_f = c2_filter + c_side
set c2_filter = "\$&c2_filter"
echo "r1_ohm = \$&r1_ohm"
echo "c2_f = \$&c2_f"
echo "varactor_side_f = \$&c_side"
ac lin 1 1k 1k
let c_total = imag(1/v(alone))/(2*pi*1e3)
let c1_f = c_total - \$c2_filter
echo "c1_f = \$&c1_f"
.endc
.end
END
  } > "$file"
}

# DETECTOR AND PUMP
# The reference reaches the detector through refbuf with the clk_logic stage
# beside it, and the feedback through the last divider stage with the div64
# stage beside it, so both inputs have their own edges and loads. vctrl is held
# at vmid, and the pump charge is taken over one reference cycle.
detector_paths() {
  cat <<END
vref ref_src 0 pulse(0 {vdd} {ref_delay} 150p 150p {2.5n-150p} 5n)
rref ref_src ref_in 50                     $ pin driver impedance
$(instance xrefbuf refbuf in=ref_in out=fref)
xbuf_clk_logic fref_logic fref vdd 0 sg13g2_buf_1
$(instance xclk_logic tspc2 clk=fref_logic q=clk_logic rst=0)
cw_fref fref 0 15f
vclk clk_src 0 pulse(0 {vdd} 0.5n 150p 150p {1.25n-150p} 2.5n)
rclk clk_src clk_in 50
$(instance xclkbuf refbuf in=clk_in out=div16)
vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rrst rst_src div_rst 200
$(instance xdiv32 tspc2 clk=div16 q=fdiv rst=div_rst)
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
$(instance xdiv64 tspc2 clk=fdiv_logic q=div64 rst=div_rst)
cw_div64 div64 0 20f
cw_fdiv fdiv 0 15f
END
}

write_detector_deck() {  # file ref_delay
  local file=$1 delay=$2 half=$(calc "$vdd / 2") low=$(calc "0.3 * $vdd") high=$(calc "0.7 * $vdd")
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
$(instance xpfd pfd ref=fref fb=fdiv rst=0)
$(instance xcp cp ib=ib_cp en=vdd trim0=vdd trim1=vdd trim2=0)
vhold hold 0 $vmid
rsense hold vctrl 1
.control
set num_threads=1
tran 5p 16n 0 5p
meas tran t_fdiv when v(fdiv)=$half rise=1 td=12n
let from = t_fdiv - 2.5n
let to = t_fdiv + 2.5n
meas tran t_fref when v(fref)=$half rise=1 td=\$&from
let pin_from = t_fref - 1n
let edge_from = min(t_fref, t_fdiv) - 0.5n
meas tran t_pin when v(ref_in)=$half rise=1 td=\$&pin_from
meas tran charge integ i(vhold) from=\$&from to=\$&to
meas tran up_rise when v(up)=$half rise=1 td=\$&edge_from
meas tran up_fall when v(up)=$half fall=1 td=\$&edge_from
meas tran dn_rise when v(dn)=$half rise=1 td=\$&edge_from
meas tran dn_fall when v(dn)=$half fall=1 td=\$&edge_from
* Each edge's slope over 30 to 70 % of vdd. ngspice's deriv fits a
* polynomial at every point and leaves a stale one where two points coincide
* ("ft_polyfit failed"), which happened at ss_hot.
meas tran fref_low when v(fref)=$low rise=1 td=\$&from
meas tran fref_high when v(fref)=$high rise=1 td=\$&fref_low
meas tran fdiv_low when v(fdiv)=$low rise=1 td=12n
meas tran fdiv_high when v(fdiv)=$high rise=1 td=\$&fdiv_low
meas tran up_low when v(up)=$low rise=1 td=\$&edge_from
meas tran up_high when v(up)=$high rise=1 td=\$&up_low
meas tran pin_low when v(ref_in)=$low rise=1 td=\$&pin_from
meas tran pin_high when v(ref_in)=$high rise=1 td=\$&pin_low
let slope_fref = ($high-$low)/(fref_high-fref_low)
let slope_fdiv = ($high-$low)/(fdiv_high-fdiv_low)
let slope_up = ($high-$low)/(up_high-up_low)
let slope_pin = ($high-$low)/(pin_high-pin_low)
let offset_s = t_fdiv - t_fref
let both_on_s = min(up_fall, dn_fall) - max(up_rise, dn_rise)
let ref_path_s = t_fref - t_pin
echo "offset_s = \$&offset_s"
echo "charge_c = \$&charge"
echo "both_on_s = \$&both_on_s"
echo "ref_path_s = \$&ref_path_s"
echo "slope_fref = \$&slope_fref"
echo "slope_fdiv = \$&slope_fdiv"
echo "slope_up = \$&slope_up"
echo "slope_pin = \$&slope_pin"
.endc
.end
END
  } > "$file"
}

detector_run() {  # name ref_delay: prints the run's figures
  write_detector_deck "$dir/$1.sp" "$2"
  run_deck "$dir/$1.sp"
  grep -E '^[a-z_]+ = ' "$dir/$1.log"
}

# DIVIDER
# The whole divider runs from the oscillator at the lock point. The first
# fdiv edge after release is traced back stage by stage to the tank edge that
# caused it: TSPC stages on their clock's rising edge, C2S on its input's
# rising difference, CML stages on their input's falling difference.
write_divider_deck() {  # file band vctrl
  local file=$1 band=$2 vc=$3 bit half=$(calc "$vdd / 2")
  {
    deck_head "gamlock divider from the oscillator, band $band, vctrl $vc V"
    echo ".include $stdcells"
    oscillator_cells | grep -v '^cw_div1' | grep -v '^xunused[23] '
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
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.control
set num_threads=1
$(for bit in 0 1 2 3; do echo "alter vb$bit dc = $(level $(( band >> bit & 1 )))"; done)
alter vctl dc = $vc
tran $osc_step 12n 0 $osc_step
meas tran t_release when v(div_release)=$half rise=1
meas tran c2s_input_v avg v(div2p) from=3n to=7n
* Slopes over 30 to 70 % of vdd and over -50 to +50 mV of the CML swing,
* which leave out ngspice's deriv (see the detector deck).
meas tran div4_low when v(div4)=$(calc "0.3 * $vdd") rise=1 td=3n
meas tran div4_high when v(div4)=$(calc "0.7 * $vdd") rise=1 td=\$&div4_low
let slope_div4 = $(calc "0.4 * $vdd")/(div4_high-div4_low)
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

# Crossing times of one column of a wrdata file, linearly interpolated.
crossing_times() {  # file column level rise|fall
  awk -v name="$2" -v level=$3 -v kind=$4 '
    NR == 1 { for (i = 1; i <= NF; i++) if ($i == name) c = i; if (!c) exit 1; next }
    { t = $1; y = $c - level
      if (seen && ((kind == "rise" && last < 0 && y >= 0) || (kind == "fall" && last > 0 && y <= 0)))
        printf "%.15e\n", last_t + (t - last_t) * last / (last - y)
      last = y; last_t = t; seen = 1 }' "$1"
}

trace_divider() {  # wrdata file: prints tank-to-fdiv delay and release latency figures
  local file=$1 release=$2 half=$(calc "$vdd / 2") t stage name level kind
  t=$(crossing_times "$file" "v(fdiv)" $half rise | awk -v r=$release '$1 > r { print; exit }')
  [ -n "$t" ] || { echo "blocks: no fdiv edge after release in $file" >&2; return 1; }
  local fdiv_edge=$t
  for stage in "v(div16) $half rise" "v(div8) $half rise" "v(div4) $half rise" "div2 0 rise" "div1 0 fall" "tank 0 fall"; do
    read -r name level kind <<< "$stage"
    t=$(crossing_times "$file" "$name" $level $kind | awk -v e=$t '$1 < e { last = $1 } END { if (last == "") exit 1; print last }') || {
      echo "blocks: no $name edge before $t in $file" >&2; return 1; }
  done
  echo "tank_to_fdiv_s = $(calc "$fdiv_edge - $t")"
  echo "release_latency_s = $(calc "$fdiv_edge - $release")"
}

# NOISE
# The jitter of one edge is the integrated noise voltage over the edge slope at
# the same node. Static stages are biased at their threshold and referred to
# their inputs. A clocked stage has no such point, so it is held in one state
# and the noise of its output node stands in.
write_block_noise_deck() {  # file c2s_input_v
  local file=$1 c2s_input=$2 half=$(calc "$vdd / 2") node plot=1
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

* DETECTOR HELD WITH BOTH OUTPUTS LOW
$(instance xnpfd pfd ref=0 fb=0 rst=0 up=nup upb=nupb dn=ndn dnb=ndnb)
$(instance xncp cp up=nup upb=nupb dn=ndn dnb=ndnb vctrl=ncp_out ib=ib_cp en=vdd trim0=vdd trim1=vdd trim2=0)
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
    for node in "v(ntspc) tspc" "v(nup) pfd" "v(nout_p,nout_n) outbuf"; do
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
  awk -v top=${2:-1e300} -v bottom=${3:-0} 'NF == 2 && $1 + 0 > 0 && $1 <= top && $1 >= bottom { s = $2 * $2; if (seen) total += 0.5 * (s + last) * ($1 - f); f = $1; last = s; seen = 1 }
    END { if (!seen) exit 1; printf "%.6e\n", total }' "$1"
}

spot_noise() {  # spectrum file frequency: V^2/Hz there
  awk -v at=$2 'NF == 2 && $1 + 0 > 0 { if ($1 >= at && seen) { r = (log(at) - log(f)) / (log($1) - log(f))
      printf "%.6e\n", exp(log(last) + r * (log($2 * $2) - log(last))); found = 1; exit }
      f = $1; last = $2 * $2; seen = 1 }
    END { if (!found) exit 1 }' "$1"
}

write_bias_deck() {  # file
  {
    deck_head "gamlock bias operating point"
    cat <<END
$(instance xbias bias)
xunused0 ib_vco 0 bias_load
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load
xunused5 ib_cp 0 bias_load
.control
set num_threads=1
op
echo "vmid = \$&v(vmid)"
.endc
.end
END
  } > "$1"
}

# MODEL PARAMETERS
# measure_blocks PARAMS [lock-only BAND] writes the parameter file of the
# corner. The lock-only form measures what the loop comparison needs: that
# band's oscillator points, the pump, detector, divider and filter.
measure_blocks() {
  local params=$1 only=
  if [ $# -gt 1 ]; then
    [ "$2" = lock-only ] && [ -n "${3:-}" ] || { echo "measure_blocks: expected PARAMS [lock-only BAND]" >&2; return 2; }
    only=$3
  fi
  [ -x "$blocks_measure" ] || { echo "blocks: $blocks_measure is not built" >&2; return 1; }
  local reference_hz=200e6 temp_c
  temp_c=$(awk '$1 == ".temp" { print $2 }' "$header")
  [ -n "$temp_c" ] || { echo "blocks: no .temp in $header" >&2; return 1; }

  # BIAS
  write_bias_deck "$dir/bias_op.sp"
  run_deck "$dir/bias_op.sp"
  vmid=$(awk '$1 == "vmid" && $2 == "=" { printf "%.4g", $3 }' "$dir/bias_op.log")
  [ -n "$vmid" ] || { echo "blocks: no vmid in bias_op.log" >&2; return 1; }

  # PUMP, FILTER AND DETECTOR DECKS
  # They need no oscillator, so they run beside its table.
  local top
  top=$(calc "$vdd - 0.3")
  pump_points="0.3 $(calc "0.3 + ($vmid - 0.3) / 2") $vmid $(calc "$vmid + ($top - $vmid) / 2") $top"
  write_pump_deck "$dir/pump.sp"
  write_filter_deck "$dir/filter.sp"
  # The first detector run shows where the feedback edge falls. The second puts
  # it 15 ps to the other side of the zero-charge point that a nominal 200 uA
  # pump would give, and zero charge is interpolated between the two.
  local guess=3.1e-9
  detector_runs() {
    local first offset charge zero
    first=$(detector_run detector_1 $guess) || return 1
    echo "$first" > "$dir/detector_1.txt"
    offset=$(figure_of offset_s <<< "$first") && charge=$(figure_of charge_c <<< "$first") || return 1
    zero=$(calc "$offset - $charge / 200e-6")
    detector_run detector_2 $(awk -v g=$guess -v o=$offset -v z=$zero 'BEGIN { t = (o > z) ? z - 15e-12 : z + 15e-12
      printf "%.6e", g + o - t }') > "$dir/detector_2.txt"
  }
  (run_deck "$dir/pump.sp" && run_deck "$dir/filter.sp" && detector_runs) &
  local beside=$!

  # OSCILLATOR
  local table=$dir/oscillator.txt
  oscillator_table "$table" $only || { wait $beside || true; return 1; }
  local lock_band
  if [ -n "$only" ]; then
    lock_band=$only
  else
    lock_band=$(awk -v m=$vmid '$2 == m { d = $3 - 6.4e9; d = d < 0 ? -d : d; if (best == "" || d < best) { best = d; b = $1 } }
      END { print b }' "$table")
  fi
  wait $beside || { echo "blocks: the pump, filter or detector runs failed" >&2; return 1; }

  # OSCILLATOR NOISE
  # At the lock point nearest 6.4 GHz, beside the divider and noise decks.
  local lock_vctrl isf_pid=
  if [ -z "$only" ]; then
    if [ ! -f "$root/benches/lib/isf.sh" ]; then
      echo "blocks: benches/lib/isf.sh is missing, so the oscillator noise is not measured" >&2
      return 1
    fi
    source "$root/benches/lib/isf.sh"
    lock_vctrl=$(awk -v b=$lock_band '$1 == b { print $2, $3 }' "$table" | sort -n |
      awk '{ v[NR] = $1; f[NR] = $2 } END { x = v[1]; for (i = 1; i < NR; i++)
        if ((f[i] - 6.4e9) * (f[i + 1] - 6.4e9) <= 0) { x = v[i] + (6.4e9 - f[i]) * (v[i + 1] - v[i]) / (f[i + 1] - f[i]); break }
        printf "%.3f", x }')
    oscillator_noise $lock_band $lock_vctrl "$dir/oscillator_noise.txt" > "$dir/oscillator_noise.log" 2>&1 &
    isf_pid=$!
  fi

  # FILTER
  local name r1_ohm c1_f c2_f preset_ohm preset_zero_ohm
  for name in r1_ohm c1_f c2_f preset_ohm preset_zero_ohm; do
    printf -v $name '%s' "$(figure_line "$dir/filter.log" $name | awk '{ print $3 }')"
    [ -n "${!name}" ] || return 1
  done

  # DETECTOR
  local first second offset_1 offset_2 charge_1 charge_2
  first=$(cat "$dir/detector_1.txt"); second=$(cat "$dir/detector_2.txt")
  offset_1=$(figure_of offset_s <<< "$first"); charge_1=$(figure_of charge_c <<< "$first")
  offset_2=$(figure_of offset_s <<< "$second"); charge_2=$(figure_of charge_c <<< "$second")
  awk -v a=$offset_1 -v b=$offset_2 -v p=$charge_1 -v q=$charge_2 'BEGIN { exit !((b - a) * (q - p) > 0 && (b - a) ^ 2 > 25e-24) }' || {
    echo "blocks: pump charge does not follow the feedback edge ($offset_1 s: $charge_1 C, $offset_2 s: $charge_2 C)" >&2
    return 1; }
  at_zero() {  # figure: its value at zero charge, interpolated between the two runs
    local a b
    a=$(figure_of $1 <<< "$first") && b=$(figure_of $1 <<< "$second") || return 1
    calc "$a + ($b - $a) * $charge_1 / ($charge_1 - $charge_2)"
  }
  local pfd_offset pfd_reset ref_path
  pfd_offset=$(at_zero offset_s)
  pfd_reset=$(at_zero both_on_s)
  ref_path=$(at_zero ref_path_s)

  # DIVIDER
  write_divider_deck "$dir/divider.sp" $lock_band $vmid
  run_deck "$dir/divider.sp"
  local release divider
  release=$(figure_line "$dir/divider.log" t_release | awk '{ print $3 }')
  divider=$(trace_divider "$dir/divider.dat" $release)

  # The table's short runs load the first divider with 10 fF stand-ins and end
  # before the amplitude has settled. The divider run carries the whole chain
  # and runs on to 12 ns, so its settled frequency moves every row.
  local f_chain f_alone chain_offset
  f_chain=$("$blocks_measure" freq "$dir/divider.dat" tank --from 8e-9 --to 12e-9 | figure_of freq_hz) || return 1
  f_alone=$(awk -v b=$lock_band -v m=$vmid '$1 == b && $2 == m { print $3 }' "$table")
  [ -n "$f_alone" ] || { echo "blocks: no oscillator run in band $lock_band at vmid" >&2; return 1; }
  chain_offset=$(calc "$f_chain - $f_alone")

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
    echo "divider_delay_s = $(calc "$(figure_of tank_to_fdiv_s <<< "$divider") - $ref_path")"
    echo "release_latency_s = $(figure_of release_latency_s <<< "$divider")"
    echo "restart_s = 0.3e-6                # not measured yet"
    echo "leak_a = 0                        # not measured yet"
    echo
    echo "# oscillator rows moved by $chain_offset Hz, the settled frequency with the divider chain in band $lock_band at vmid"
    awk -v d=$chain_offset '{ printf "osc %d %s %.6e\n", $1, $2, $3 + d }' "$table" | sort -k2,2n -k3,3n
    echo
    paste <(awk '$1 == "pump_up" { print $2, $3 }' "$dir/pump.log") \
          <(awk '$1 == "pump_down" { print $2, $3 }' "$dir/pump.log") |
      awk '$1 == $3 { printf "pump %s %.6e %.6e\n", $1, $2, $4; n++ } END { exit n == 0 }'
  } > "$params"
  [ $(grep -c '^pump ' "$params") = $(wc -w <<< "$pump_points") ] || {
    echo "blocks: pump currents missing from pump.log" >&2; return 1; }
  [ -n "$only" ] && return 0

  # NOISE
  write_block_noise_deck "$dir/noise.sp" $(figure_line "$dir/divider.log" c2s_input_v | awk '{ print $3 }')
  run_deck "$dir/noise.sp"
  local slope_pin slope_fdiv slope_up slope_div2 name
  slope_pin=$(at_zero slope_pin)
  slope_fdiv=$(at_zero slope_fdiv)
  slope_up=$(at_zero slope_up)
  slope_div2=$(figure_line "$dir/divider.log" slope_div2 | awk '{ print $3 }')
  edge_psd() {  # variance slope edge_rate: one-sided PSD of a white edge sequence
    calc "2 * $1 / ($2 * $2) / $3"
  }

  # Input noise of the static stages is taken from half the reference rate,
  # where the sampled noise folds into a white level, up to 2 GHz, about the
  # bandwidth of their input edges. Below, C2S is AC-coupled and its referred
  # noise grows without reaching the edge, and above, the same holds for both.
  local refbuf_v c2s_v tspc_v pfd_v outbuf_v
  refbuf_v=$(integrated_noise "$dir/noise_refbuf.dat" 2e9 100e6)
  c2s_v=$(integrated_noise "$dir/noise_c2s.dat" 2e9 100e6)
  tspc_v=$(integrated_noise "$dir/noise_tspc.dat")
  pfd_v=$(integrated_noise "$dir/noise_pfd.dat")
  outbuf_v=$(integrated_noise "$dir/noise_outbuf.dat")
  local divider_s2=$(calc "$c2s_v / ($slope_div2 * $slope_div2) + 3 * $tspc_v / ($slope_fdiv * $slope_fdiv)")

  # Output buffer edges at the lock point, a sine of the measured amplitude.
  local f_out out_amp slope_out
  read -r _ _ f_out _ out_amp < <(awk -v b=$lock_band -v m=$vmid '$1 == b && $2 == m' "$table")
  [ -n "$out_amp" ] || { echo "blocks: no oscillator run in band $lock_band at vmid" >&2; return 1; }
  slope_out=$(calc "2 * 3.14159265 * $f_out * $out_amp")

  # The pump is noisy only while both switches are on.
  local white flicker_ratio
  white=$(spot_noise "$dir/pump_noise.dat" 10e6)
  flicker_ratio=$(calc "$(spot_noise "$dir/pump_noise.dat" 10e3) / $white")

  {
    echo
    echo "# noise: simulated device noise, .noise at operating points"
    echo "noise_pump_a2hz = $(calc "$white * $pfd_reset * $reference_hz")"
    echo "noise_pump_flicker_hz = $(calc "($flicker_ratio > 1 ? $flicker_ratio - 1 : 0) * 10e3")"
    echo "noise_refbuf_s2hz = $(edge_psd $refbuf_v $slope_pin $reference_hz)"
    echo "noise_div_s2hz = $(calc "2 * $divider_s2 / $reference_hz")"
    echo "noise_pfd_s2hz = $(edge_psd $pfd_v $slope_up $reference_hz)"
    echo "noise_outbuf_s2hz = $(edge_psd $outbuf_v $slope_out $f_out)"
  } >> "$params"

  wait $isf_pid || { cat "$dir/oscillator_noise.log" >&2; echo "blocks: the oscillator noise runs failed" >&2; return 1; }

  # The ISF splits out the bias block, the varactor bias ladder and the gate
  # resistors, which reach the frequency by pushing. They form the bias row,
  # referred to vctrl through the local gain at this lock point, and the
  # oscillator row keeps the rest.
  local isf=$dir/oscillator_noise.txt white bias_dbc gain
  white=$(figure_of pn_white_1mhz_dbc < "$isf")
  bias_dbc=$(awk '$1 ~ /^pn_(bias|varbias|varactor_gate)_dbc$/ && $2 == "=" { sum += 10 ^ ($3 / 10); n++ }
    END { if (!n) exit 1; printf "%.4f", 10 * log(sum) / log(10) }' "$isf") || {
    echo "blocks: no bias sources in $isf" >&2; return 1; }
  white=$(awk -v w=$white -v b=$bias_dbc 'BEGIN { rest = 10 ^ (w / 10) - 10 ^ (b / 10); if (rest <= 0) exit 1
    printf "%.4f", 10 * log(rest) / log(10) }') || {
    echo "blocks: the bias sources exceed the oscillator's whole 1/f^2 noise in $isf" >&2; return 1; }
  gain=$(awk -v b=$lock_band '$1 == b { print $2, $3 }' "$table" | sort -n |
    awk -v x=$lock_vctrl '{ v[NR] = $1; f[NR] = $2 } END { for (i = 1; i < NR - 1; i++) if (x <= v[i + 1]) break
      printf "%.6e", (f[i + 1] - f[i]) / (v[i + 1] - v[i]) }')
  {
    echo "# oscillator: ISF estimate in band $lock_band at $lock_vctrl V, its bias sources moved to noise_bias_v2hz"
    echo "noise_bias_v2hz = $(calc "2 * 10 ^ ($bias_dbc / 10) * 1e12 / ($gain * $gain)")"
    echo "noise_osc_white_dbc = $white"
    echo "noise_osc_flicker_hz = $(figure_of pn_flicker_corner_hz < "$isf")"
  } >> "$params"
}
