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
stop=5.5e-9
settled=2.5e-9                # frequency, power and stress are taken after this
amp_from=4e-9
vc_low=0.3
vc_high=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v - 0.3 }')
lock_low=6.24e9
lock_high=6.56e9
push_ua=10                    # added to the 200 uA tail reference, 5 %

# Short runs keep the bench near 15 minutes. The frequency still drifts by
# 1 to 2 MHz after 2.5 ns, while vctrl and the varactor gates settle behind
# their resistors, so the local gain reads up to 3 % low at the top of the
# control range against a 16 ns run (tt, band 8). The amplitude has settled by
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

# LOCK RANGES
# The control range is cut into equal steps of at most 0.1 V. A step is run
# when the straight line between the band's ends, widened by 30 MHz, reaches
# into 6.24 to 6.56 GHz. Only steps whose measured frequencies reach into
# that window count toward the local gain.
grid=$(awk -v a=$vc_low -v b=$vc_high 'BEGIN { n = int((b - a) / 0.1 + 0.999)
  for (k = 1; k < n; k++) printf "%.4f ", a + k * (b - a) / n }')
mapfile -t band_lines < "$bands"
: > "$dir/steps.txt"
for line in "${band_lines[@]}"; do
  read -r band f_low f_high <<< "$line"
  previous=$vc_low
  for vc in $grid $vc_high; do
    needed=$(awk -v a=$previous -v b=$vc -v lo=$vc_low -v hi=$vc_high -v fl=$f_low -v fh=$f_high \
      -v wl=$lock_low -v wh=$lock_high 'BEGIN { s = (fh - fl) / (hi - lo)
        fa = fl + s * (a - lo) - 30e6; fb = fl + s * (b - lo) + 30e6
        print (fb >= wl && fa <= wh) ? 1 : 0 }')
    if [ "$needed" = 1 ]; then
      for point in $previous $vc; do
        frequency_at $band $point > /dev/null || grep -qx "$band $point" "$dir/steps.txt" || echo "$band $point" >> "$dir/steps.txt"
      done
    fi
    previous=$vc
  done
done
run_points "$dir/steps.txt"
collect_runs

# Local gain of every step of a band whose two ends are both run
sort -k1,1n -k2,2g "$dir/runs.txt" | awk -v wl=$lock_low -v wh=$lock_high -v grid="$vc_low $grid $vc_high" '
  BEGIN { n = split(grid, g); for (k = 1; k < n; k++) next_of[g[k] + 0] = g[k + 1] + 0 }
  { f[$1 " " ($2 + 0)] = $3 }
  END { for (key in f) { split(key, part, " "); b = part[1]; v = part[2]
          if (!(v in next_of) || !((b " " next_of[v]) in f)) continue
          fa = f[key]; fb = f[b " " next_of[v]]
          if (fb < wl || fa > wh) continue
          printf "%d %.4f %.4f %.6e %.6e %.2f\n", b, v, next_of[v], fa, fb, (fb - fa) / (next_of[v] - v) / 1e6 } }' \
  | sort -k1,1n -k2,2g > "$dir/local_gain.txt"
[ -s "$dir/local_gain.txt" ] || { echo "vco: no band reaches into 6.24 to 6.56 GHz" >&2; exit 1; }

# PUSHING
# At the step that holds 6.4 GHz, the point nearer to it is run again with 5 %
# more tail reference current. The filter holds the new tail current from the
# operating point, so one short run gives the step.
read -r push_band push_vc < <(awk '$4 <= 6.4e9 && $5 >= 6.4e9 { d = ($5 - 6.4e9 < 6.4e9 - $4) ? $3 : $2
    m = ($2 + $3) / 2 - 0.6; if (m < 0) m = -m; if (best == "" || m < best) { best = m; print_line = $1 " " d } }
  END { if (print_line == "") exit 1; print print_line }' "$dir/local_gain.txt") \
  || { echo "vco: no band holds 6.4 GHz" >&2; exit 1; }
run_point $push_band $push_vc $push_ua
{ awk -v b=$push_band -v v=$push_vc '$1 == b && $2 == v' "$dir/runs.txt"
  cat "$dir/band${push_band}_vc${push_vc}_push$push_ua.row"; } > "$dir/push.txt"
[ $(wc -l < "$dir/push.txt") = 2 ] || { echo "vco: the pushing runs are not both in push.txt" >&2; exit 1; }
collect_runs

# FIGURES
"$measure" overlap "$bands" > "$dir/overlap.txt"
for name in f_low_ghz f_high_ghz overlap_pct; do
  echo "$name = $(figure_of $name < "$dir/overlap.txt")"
done
awk '{ amp_min = (NR == 1 || $4 < amp_min) ? $4 : amp_min; amp_max = (NR == 1 || $4 > amp_max) ? $4 : amp_max
    power = (NR == 1 || $5 > power) ? $5 : power }
  END { printf "amp_min_v = %.4f\namp_max_v = %.4f\npower_mw = %.3f\n", amp_min, amp_max, power }' "$dir/runs.txt"
awk -v wl=$lock_low -v wh=$lock_high '$3 >= wl && $3 <= wh {
    lo = (n == 0 || $4 < lo) ? $4 : lo; hi = (n == 0 || $4 > hi) ? $4 : hi; n++ }
  END { if (n == 0) exit 1; printf "amp_lock_min_v = %.4f\namp_lock_max_v = %.4f\n", lo, hi }' "$dir/runs.txt" \
  || { echo "vco: no run lies in 6.24 to 6.56 GHz" >&2; exit 1; }
awk 'NR == 1 || $6 < low { low = $6; low_band = $1; low_vc = ($2 + $3) / 2 }
  NR == 1 || $6 > high { high = $6; high_band = $1; high_vc = ($2 + $3) / 2 }
  END { printf "kvco_local_min_mhz_v = %.1f\nkvco_local_min_band = %d\nkvco_local_min_vctrl = %.3f\n", low, low_band, low_vc
        printf "kvco_local_max_mhz_v = %.1f\nkvco_local_max_band = %d\nkvco_local_max_vctrl = %.3f\n", high, high_band, high_vc }' \
  "$dir/local_gain.txt"

# Band spread of the local gain over each band's own lock range
awk '{ if (!($1 in low) || $6 < low[$1]) low[$1] = $6; if (!($1 in high) || $6 > high[$1]) high[$1] = $6
       sum[$1] += $6; n[$1]++ }
  END { for (b in n) { m = sum[b] / n[b]; s = (high[b] - m > m - low[b]) ? high[b] - m : m - low[b]
          if (s / m > worst) { worst = s / m; where = b } }
        printf "kvco_local_spread_pct = %.1f\nkvco_local_spread_band = %d\n", 100 * worst, where }' "$dir/local_gain.txt"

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
