# Shared by the command benches: deck writing, ngspice runs and figure lines.
# Expects root, dir, header and netlist to be set by the caller.

stdcells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

# RUNS
# A run fails on any ngspice error and on any failed measure, since ngspice
# keeps a failed measure's old value and goes on. A failed gmin stepping is
# only a warning when source stepping then finds the operating point, and a
# run whose operating point fails in the end is aborted.
simulate() {
  local deck=$1 log=${1%.sp}.log
  if ! (cd "$(dirname "$deck")" && ngspice -b "$deck" < /dev/null > "$log" 2>&1); then
    echo "ngspice failed on $deck; see $log" >&2; tail -n 5 "$log" >&2; return 1
  fi
  local errors='^(error|fatal)|simulation\(s\) aborted|timestep too small|no such vector|failed!?$'
  if grep -viE 'gmin stepping failed$' "$log" | grep -qiE "$errors"; then
    echo "ngspice reported an error in $deck:" >&2
    grep -viE 'gmin stepping failed$' "$log" | grep -iE "$errors" | head -n 5 >&2
    return 1
  fi
}

# FIGURES
figure_of() {  # name: the value of 'name = value' on stdin
  awk -v n="$1" '$1 == n && $2 == "=" { print $3; found = 1 } END { exit !found }' || {
    echo "no figure $1 in the measurement's output" >&2; return 1; }
}
figure_line() {  # log name: prints 'name = value' from an echo in the log
  local value
  value=$(awk -v n="$2" '$1 == n && $2 == "=" { v = $3 } END { if (v == "") exit 1; print v }' "$1") || {
    echo "no figure $2 in $1" >&2; return 1; }
  echo "$2 = $value"
}

# DECKS
kick() { awk -v v=$vdd -v d=$1 'BEGIN { printf "%.4f", v + d }'; }  # tank start offset
deck_head() {  # title
  cat <<END
$1
.include $header
.include $netlist
.include $root/benches/lib/coil.sp
.include $root/benches/lib/adc_clock_load.sp
.include $root/benches/lib/bias_load.sp
vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
END
}

write_oscillator_deck() {  # file band vctrl
  local file=$1 band=$2 vc=$3
  {
    deck_head "gamlock oscillator, band $band, vctrl $vc V"
    cat <<END
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vdd vdd 0 vco
xbank tankp tankn b0 b1 b2 b3 vmid vdd 0 bank
xcoil tankp tankn vdd coil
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
vb0 b0 0 {$(( band & 1 ? 1 : 0 ))*vdd}
vb1 b1 0 {$(( band & 2 ? 1 : 0 ))*vdd}
vb2 b2 0 {$(( band & 4 ? 1 : 0 ))*vdd}
vb3 b3 0 {$(( band & 8 ? 1 : 0 ))*vdd}
vctl vctrl_src 0 $vc
rctl vctrl_src vctrl 8.8k
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.control
tran 3.1p 20n 0 3.1p
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat vdiff
.endc
.end
END
  } > "$file"
}

write_loop_deck() {  # file band vctrl_preset ref_delay pfd_release stop [ref_hz]
  local file=$1 band=$2 vc=$3 delay=$4 pfd_release=$5 stop=$6 ref_hz=${7:-$reference_hz}
  {
    deck_head "gamlock loop, band $band, preset $vc V"
    cat <<END
.include $stdcells
.include $root/analog/pll.sp
.include $root/benches/lib/loop_sources.sp
xpll ref_in tankp tankn clk_out_p clk_out_n vctrl fref fdiv div64 clk_logic b0 b1 b2 b3 t0 t1 t2
+ pump_en pfd_rst preset vco_en div_release vdd 0 pll
xcoil tankp tankn vdd coil
xload clk_out_p clk_out_n vdd_load 0 adc_clock_load
xsources ref_in b0 b1 b2 b3 t0 t1 t2 pump_en pfd_rst preset vco_en div_release vdd 0 loop_sources
+ params: ref_delay=$delay ref_hz=$ref_hz release_at=$release_at pfd_release_at=$pfd_release
+ b0=$(( band & 1 ? 1 : 0 )) b1=$(( band & 2 ? 1 : 0 )) b2=$(( band & 4 ? 1 : 0 )) b3=$(( band & 8 ? 1 : 0 ))
+ t0=1 t1=1 t2=0
cw_div64 div64 0 20f                  $ logic input and 200 um of wire, estimate
cw_clk_logic clk_logic 0 20f          $ logic clock tree input, estimate
* The filter's zero capacitor starts at the preset voltage as well.
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05) v(vctrl)=$vc v(xpll.xlpf.zero)=$vc
.control
save v(ref_in) v(fref) v(fdiv) v(vctrl) v(xpll.xlpf.zero) v(tankp) v(tankn) i(vdd) v(vdd)
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
let supply_power = -i(vdd)*v(vdd)
meas tran power_w avg supply_power from=$(awk -v s=$stop 'BEGIN { printf "%.6e", s * 0.8 }') to=$stop
let power_mw = power_w*1000
echo "power_mw = \$&power_mw"
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat v(ref_in) v(fref) v(fdiv) v(vctrl) v(xpll.xlpf.zero) vdiff
.endc
.end
END
  } > "$file"
}

# PRESET CODES
# The band the search would choose (binary from the MSB at vmid, then the
# neighbour across the last decision) and the preset voltage from two secant
# steps on f(vctrl). Needs measure, target_hz and vmid. Sets band, preset_v,
# kvco (MHz/V, from vmid and vmid + 0.15 V), preset_frequency and
# preset_points (vctrl and frequency of every run in the chosen band).
oscillator_run() {  # band vctrl
  local name=osc_b$1_v$2
  [ ! -f "$dir/$name.dat" ] || return 0
  write_oscillator_deck "$dir/$name.sp" "$1" "$2"
  simulate "$dir/$name.sp"
}
oscillator_frequency() {  # band vctrl
  oscillator_run $1 $2
  "$measure" freq "$dir/osc_b$1_v$2.dat" vdiff --from 10e-9 | figure_of freq_hz
}

find_preset() {
  local bit trial f f_band f_next v_a f_a v_b f_b v_c f_c iteration
  band=0
  for bit in 8 4 2 1; do
    trial=$((band | bit))
    f=$(oscillator_frequency $trial $vmid)
    if awk -v f=$f -v t=$target_hz 'BEGIN { exit !(f >= t) }'; then band=$trial; fi
  done
  f_band=$(oscillator_frequency $band $vmid)
  v_b=$(awk -v v=$vmid 'BEGIN { printf "%.4f", v + 0.15 }')
  if [ $band -lt 15 ]; then
    # The neighbour and the slope point of this band run side by side.
    local neighbour
    oscillator_run $((band + 1)) $vmid & neighbour=$!
    oscillator_run $band $v_b
    wait $neighbour
    f_next=$(oscillator_frequency $((band + 1)) $vmid)
    band=$(awk -v b=$band -v f=$f_band -v g=$f_next -v t=$target_hz 'BEGIN { print (f - t <= t - g) ? b : b + 1 }')
    f_band=$(oscillator_frequency $band $vmid)
  fi

  v_a=$vmid; f_a=$f_band
  f_b=$(oscillator_frequency $band $v_b)
  kvco=$(awk -v f=$f_a -v g=$f_b -v a=$v_a -v b=$v_b 'BEGIN { printf "%.1f", (g - f) / (b - a) / 1e6 }')
  preset_points="$v_a $f_a
$v_b $f_b"
  for iteration in 1 2; do
    v_c=$(awk -v f=$f_a -v g=$f_b -v a=$v_a -v b=$v_b -v t=$target_hz -v v=$vdd 'BEGIN {
      x = b + (t - g) * (b - a) / (g - f); lo = 0.3; hi = v - 0.3
      printf "%.4f", (x < lo) ? lo : (x > hi) ? hi : x }')
    f_c=$(oscillator_frequency $band $v_c)
    preset_points="$preset_points
$v_c $f_c"
    v_a=$v_b; f_a=$f_b; v_b=$v_c; f_b=$f_c
  done
  preset_v=$v_b
  preset_frequency=$f_b
}
