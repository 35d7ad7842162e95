#!/usr/bin/env bash
set -euo pipefail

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
stop=14e-9
settled=6e-9                  # frequency and power are taken after this
amp_from=12e-9
vc_low=0.3
vc_high=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v - 0.3 }')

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
let vgs = vecmax(abs($gate-$source))
let vgd = vecmax(abs($gate-$drain))
let vds = vecmax(abs($drain-$source))
echo "stress $name \$&vgs \$&vgd \$&vds"
END
  done
}

# DECK
write_deck() {  # file band vctrl
  local file=$1 band=$2 vc=$3 bit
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
echo "amp_v = \$&amp_v"
echo "power_mw = \$&power_mw"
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
bands=$dir/bands.txt
: > "$bands"
: > "$dir/runs.txt"
: > "$dir/stress.txt"
for band in $(seq 0 15); do
  line="$band"
  for vc in $vc_low $vc_high; do
    name=band${band}_vc$vc
    write_deck "$dir/$name.sp" $band $vc
    simulate "$dir/$name.sp"
    f=$("$measure" freq "$dir/$name.dat" vdiff --from $settled | figure_of freq_hz)
    amp=$(awk '$1 == "amp_v" && $2 == "=" { print $3 }' "$dir/$name.log")
    power=$(awk '$1 == "power_mw" && $2 == "=" { print $3 }' "$dir/$name.log")
    [ -n "$amp" ] && [ -n "$power" ] || { echo "vco: no amplitude or power in $name.log" >&2; exit 1; }
    echo "$band $vc $f $amp $power" >> "$dir/runs.txt"
    awk -v run=$name '$1 == "stress" { print run, $2, $3, $4, $5 }' "$dir/$name.log" >> "$dir/stress.txt"
    line="$line $f"
  done
  echo "$line" >> "$bands"
done

# FIGURES
"$measure" overlap "$bands" > "$dir/overlap.txt"
for name in f_low_ghz f_high_ghz overlap_pct; do
  echo "$name = $(figure_of $name < "$dir/overlap.txt")"
done
awk '{ amp_min = (NR == 1 || $4 < amp_min) ? $4 : amp_min; amp_max = (NR == 1 || $4 > amp_max) ? $4 : amp_max
    power = (NR == 1 || $5 > power) ? $5 : power }
  END { printf "amp_min_v = %.4f\namp_max_v = %.4f\npower_mw = %.3f\n", amp_min, amp_max, power }' "$dir/runs.txt"
awk -v span=$(awk -v a=$vc_low -v b=$vc_high 'BEGIN { print b - a }') '
  { k = ($3 - $2) / span / 1e6; kmin = (NR == 1 || k < kmin) ? k : kmin; kmax = (NR == 1 || k > kmax) ? k : kmax }
  END { printf "kvco_min_mhz_v = %.1f\nkvco_max_mhz_v = %.1f\n", kmin, kmax }' "$bands"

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
