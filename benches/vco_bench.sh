#!/usr/bin/env bash
set -euo pipefail

# A lower priority leaves the cores to the loop bench, the longest chain of runs
# when every bench and corner runs at once.
renice -n 5 -p $$ > /dev/null

root=$(pwd)
dir=${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "vco: $measure is not built" >&2; exit 1; }
header=$(realpath "$header"); netlist=$(realpath "$netlist")

source "$root/benches/lib/sim.sh"

step=3.1p                     # 50 steps a cycle at 6.4 GHz
stop=5.5e-9
settled=2.5e-9                # frequency, power and stress are taken after this
amp_from=4e-9
vc_low=0.3
vc_high=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v - 0.3 }')
push_ua=10                    # added to the 200 uA tail reference, 5 %

# Short runs keep the bench short. The frequency still drifts by 1 to 2 MHz
# after 2.5 ns, while vctrl and the varactor gates settle behind their
# resistors, which a 16 ns run showed at tt in band 8. The amplitude has settled by
# 3.5 ns even in band 15 at ss_hot. Stress is taken from 2.5 ns on, because the
# first time step after .ic puts up to 0.13 V more on the varactors than any
# oscillating state.

# STRESSED DEVICES
# name:drain:gate:source
devices="pair_p:tankp:tankn:xvco.tail pair_n:tankn:tankp:xvco.tail tail:xvco.tail:xvco.gatef:0
bank0_switch:xbank.sp0:band0:xbank.sn0 bank1_switch:xbank.sp1:band1:xbank.sn1
bank2_switch:xbank.sp2:band2:xbank.sn2 bank3_switch:xbank.sp3:band3:xbank.sn3
bank3_pulldown:xbank.sp3:band3:0
varactor1_p:vctrl:xvco.g1p:vctrl varactor2_p:vctrl:xvco.g2p:vctrl varactor3_p:vctrl:xvco.g3p:vctrl
divider_master_p:xdiv1.trackm:xdiv1.clkp:xdiv1.tailm divider_master_n:xdiv1.holdm:xdiv1.clkn:xdiv1.tailm
divider_slave_p:xdiv1.holds:xdiv1.clkp:xdiv1.tails divider_slave_n:xdiv1.tracks:xdiv1.clkn:xdiv1.tails
buffer_p:clk_out_n:xbuf.gatep:xbuf.tail buffer_n:clk_out_p:xbuf.gaten:xbuf.tail"

voltage() { [ "$1" = 0 ] && echo 0 || echo "v($1)"; }
stress_lines() {
  local device name drain gate source
  for device in $devices; do
    IFS=: read -r name drain gate source <<< "$device"
    drain=$(voltage $drain); gate=$(voltage $gate); source=$(voltage $source)
    cat <<END
let gs = abs($gate-$source)
let gd = abs($gate-$drain)
let ds = abs($drain-$source)
meas tran vgs max gs from=$settled to=$stop
meas tran vgd max gd from=$settled to=$stop
meas tran vds max ds from=$settled to=$stop
echo "stress $name \$&vgs \$&vgd \$&vds"
END
  done
}

# DECK
write_deck() {  # file band vctrl extra_reference_ua
  local file=$1 band=$2 vc=$3 extra=$4 bit
  {
    cat <<END
gamlock oscillator bench, band $band, vctrl $vc V
.include $header
.include $netlist
.include $root/benches/lib/coil.sp
.include $root/benches/lib/bias_load.sp
.include $root/benches/lib/adc_clock_load.sp
vdd vdd 0 {vdd}
vtank vdd ct 0
vosc vdd vdd_osc 0
vib ib_bias ib_vco 0
ipush vdd ib_vco ${extra}u
xbias ib_bias ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_cp 0 bias_load
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vdd vdd_osc 0 vco
xbank tankp tankn band0 band1 band2 band3 vmid vdd_osc 0 bank
xcoil tankp tankn ct coil
cw_tankp tankp 0 8f                   $ wire estimate, 40 um of Metal5 to the divider and buffer
cw_tankn tankn 0 8f
xdiv1 tankp tankn div1p div1n ib_div1 vdd vdd 0 cmldiv_a
cw_div1p div1p 0 10f                  $ next divider stage, estimate
cw_div1n div1n 0 10f
xbuf tankp tankn clk_out_p clk_out_n ib_buf vdd vdd 0 outbuf
xload clk_out_p clk_out_n vdd 0 adc_clock_load
vctl vctrl_source 0 $vc
rctl vctrl_source vctrl 8.8k          $ filter resistor as the source impedance
cctl vctrl 0 1.5p
END
    for bit in 0 1 2 3; do
      echo "vb$bit band$bit 0 $(( band >> bit & 1 ? 1 : 0 ))"
    done | sed 's/ 1$/ {vdd}/'
    cat <<END
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.options method=trap
.control
set num_threads=1
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
meas tran vmax max vdiff from=$amp_from to=$stop
meas tran vmin min vdiff from=$amp_from to=$stop
meas tran itank avg i(vtank) from=$settled to=$stop
meas tran iosc avg i(vosc) from=$settled to=$stop
meas tran ibias avg i(vib) from=$settled to=$stop
let amp_v = (vmax-vmin)/2
let power_mw = (itank+iosc+ibias)*$vdd*1000
let tail_ma = itank*1000
echo "amp_v = \$&amp_v"
echo "power_mw = \$&power_mw"
echo "tail_ma = \$&tail_ma"
$(stress_lines)
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat vdiff
.endc
.end
END
  } > "$file"
}

# RUNS
# One oscillator run: writes 'band vctrl f amp power tail' and its stress lines
# to files of its own, which collect_runs gathers into runs.txt and stress.txt.
run_point() {  # band vctrl [extra_reference_ua]
  local band=$1 vc=$2 extra=${3:-0} name f amp power tail
  name=band${band}_vc${vc}_push$extra
  write_deck "$dir/$name.sp" $band $vc $extra
  simulate "$dir/$name.sp"
  f=$("$measure" freq "$dir/$name.dat" vdiff --from $settled | figure_of freq_hz)
  amp=$(awk '$1 == "amp_v" && $2 == "=" { print $3 }' "$dir/$name.log")
  power=$(awk '$1 == "power_mw" && $2 == "=" { print $3 }' "$dir/$name.log")
  tail=$(awk '$1 == "tail_ma" && $2 == "=" { print $3 }' "$dir/$name.log")
  [ -n "$amp" ] && [ -n "$power" ] && [ -n "$tail" ] || { echo "vco: no amplitude, power or tail in $name.log" >&2; exit 1; }
  echo "$band $vc $f $amp $power $tail" > "$dir/$name.row"
  awk -v run=$name '$1 == "stress" { print run, $2, $3, $4, $5 }' "$dir/$name.log" > "$dir/$name.stress"
}
# Two runs at a time, which halves the bench's wall time wherever a core is
# free: the list of "band vctrl" lines is shared between two streams.
run_points() {  # list_file
  local first
  awk 'NR % 2 == 1' "$1" | while read -r band vc; do run_point $band $vc; done &
  first=$!
  awk 'NR % 2 == 0' "$1" | while read -r band vc; do run_point $band $vc; done
  wait $first
}
collect_runs() {
  cat "$dir"/band*_push0.row | sort -k1,1n -k2,2g > "$dir/runs.txt"
  cat "$dir"/band*.stress > "$dir/stress.txt"
}
frequency_at() {  # band vctrl
  awk -v b=$1 -v v=$2 '$1 == b && $2 == v { print $3; found = 1 } END { exit !found }' "$dir/runs.txt"
}

# BAND ENDS
for band in $(seq 0 15); do echo "$band $vc_low"; echo "$band $vc_high"; done > "$dir/ends.txt"
run_points "$dir/ends.txt"
collect_runs
bands=$dir/bands.txt
for band in $(seq 0 15); do
  echo "$band $(frequency_at $band $vc_low) $(frequency_at $band $vc_high)"
done > "$bands"

# PUSHING
# In the band whose straight line between its ends puts 6.4 GHz nearest vctrl
# 0.6 V, that point is run, and run again with 5 % more tail reference current.
# The filter holds the new tail current from the operating point, so one short
# run gives the step. The local gain over the lock points comes from the model
# bench's oscillator table.
read -r push_band push_vc < <(awk -v lo=$vc_low -v hi=$vc_high '$2 <= 6.4e9 && $3 >= 6.4e9 {
    v = lo + (6.4e9 - $2) * (hi - lo) / ($3 - $2); m = v - 0.6; if (m < 0) m = -m
    if (best == "" || m < best) { best = m; line = sprintf("%d %.4f", $1, v) } }
  END { if (line == "") exit 1; print line }' "$bands") || { echo "vco: no band holds 6.4 GHz" >&2; exit 1; }
run_point $push_band $push_vc
run_point $push_band $push_vc $push_ua
cat "$dir/band${push_band}_vc${push_vc}_push0.row" "$dir/band${push_band}_vc${push_vc}_push$push_ua.row" > "$dir/push.txt"
collect_runs

# FIGURES
"$measure" overlap "$bands" > "$dir/overlap.txt"
for name in f_low_ghz f_high_ghz overlap_pct; do
  echo "$name = $(figure_of $name < "$dir/overlap.txt")"
done
awk '{ amp_min = (NR == 1 || $4 < amp_min) ? $4 : amp_min; amp_max = (NR == 1 || $4 > amp_max) ? $4 : amp_max
    power = (NR == 1 || $5 > power) ? $5 : power }
  END { printf "amp_min_v = %.4f\namp_max_v = %.4f\npower_mw = %.3f\n", amp_min, amp_max, power }' "$dir/runs.txt"
read -r _ _ f_base _ _ tail_base < <(head -n 1 "$dir/push.txt")
read -r _ _ f_push _ _ tail_push < <(tail -n 1 "$dir/push.txt")
awk -v f=$f_base -v g=$f_push -v a=$tail_base -v b=$tail_push -v band=$push_band -v vc=$push_vc '
  BEGIN { if (b - a < 0.01) { print "vco: the bias step did not move the tail current" > "/dev/stderr"; exit 1 }
    printf "pushing_mhz_ma = %.2f\npushing_band = %d\npushing_vctrl = %.4f\ntail_ma = %.4f\n", (g - f) / (b - a) / 1e6, band, vc, a }'

# The worst of each kind, then the worst of each device group. The run and
# device behind every worst value are kept in worst.txt.
awk '{ for (c = 3; c <= 5; c++) if ($c > worst[c]) { worst[c] = $c; where[c] = $2 " in " $1 } }
  END { split("vgs vgd vds", kind)
        for (c = 3; c <= 5; c++) printf "stress_%s_v = %.4f\n", kind[c - 2], worst[c]
        for (c = 3; c <= 5; c++) printf "%s %.4f %s\n", kind[c - 2], worst[c], where[c] > "'"$dir/worst.txt"'" }' "$dir/stress.txt"
awk '{ split($2, part, "_"); group = part[1]; sub(/[0-9]+$/, "", group)
       for (c = 3; c <= 5; c++) if ($c > worst[group]) worst[group] = $c }
  END { n = split("pair tail bank varactor divider buffer", order)
        for (i = 1; i <= n; i++) if (order[i] in worst) printf "stress_%s_v = %.4f\n", order[i], worst[order[i]] }' "$dir/stress.txt"
