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

vc_low=0.3
vc_high=$("$measure" control-range --vdd $vdd | figure_of vctrl_high)
push_ua=10                    # added to the 200 uA tail reference, 5 %

# Stress is taken from 2.5 ns on, after the start-up transient, because the
# first time step after .ic puts up to 0.13 V more on the varactors than any
# oscillating state.
stress_from=2.5e-9

# STRESSED DEVICES
# name:drain:gate:source
devices="pair_p:tankp:tankn:xosc.xvco.tail pair_n:tankn:tankp:xosc.xvco.tail tail:xosc.xvco.tail:xosc.xvco.gatef:0
bank0_switch:xosc.xbank.sp0:band0:xosc.xbank.sn0 bank1_switch:xosc.xbank.sp1:band1:xosc.xbank.sn1
bank2_switch:xosc.xbank.sp2:band2:xosc.xbank.sn2 bank3_switch:xosc.xbank.sp3:band3:xosc.xbank.sn3
bank3_pulldown:xosc.xbank.sp3:band3:0
varactor1_p:xosc.vctrl:xosc.xvco.g1p:xosc.vctrl varactor2_p:xosc.vctrl:xosc.xvco.g2p:xosc.vctrl
varactor3_p:xosc.vctrl:xosc.xvco.g3p:xosc.vctrl
divider_master_p:xosc.xdiv1.trackm:xosc.xdiv1.clkp:xosc.xdiv1.tailm
divider_master_n:xosc.xdiv1.holdm:xosc.xdiv1.clkn:xosc.xdiv1.tailm
divider_slave_p:xosc.xdiv1.holds:xosc.xdiv1.clkp:xosc.xdiv1.tails
divider_slave_n:xosc.xdiv1.tracks:xosc.xdiv1.clkn:xosc.xdiv1.tails
buffer_p:xosc.clk_out_n:xosc.xbuf.gatep:xosc.xbuf.tail buffer_n:xosc.clk_out_p:xosc.xbuf.gaten:xosc.xbuf.tail"

voltage() { [ "$1" = 0 ] && echo 0 || echo "v($1)"; }
stress_nodes() {  # every node that the stress lines read, once
  local device name drain gate source node
  for device in $devices; do
    IFS=: read -r name drain gate source <<< "$device"
    for node in $drain $gate $source; do [ "$node" = 0 ] || echo "v($node)"; done
  done | sort -u | tr '\n' ' '
}
stress_lines() {
  local device name drain gate source
  for device in $devices; do
    IFS=: read -r name drain gate source <<< "$device"
    drain=$(voltage $drain); gate=$(voltage $gate); source=$(voltage $source)
    cat <<END
let gs = abs($gate-$source)
let gd = abs($gate-$drain)
let ds = abs($drain-$source)
meas tran vgs max gs from=$stress_from to=$osc_stop
meas tran vgd max gd from=$stress_from to=$osc_stop
meas tran vds max ds from=$stress_from to=$osc_stop
echo "stress $name \$&vgs \$&vgd \$&vds"
END
  done
}

# DECK
# The coil's centre tap, the oscillator supply and the bias reference run
# through ammeters, and ipush adds to the reference for the pushing step. The
# centre-tap current ripples at twice the oscillation frequency, so currents are
# averaged over whole cycles. A part cycle at the ends of the window moved the
# tail current by up to 2 % when the window was 1 ns, and it is 0.5 ns now.
write_deck() {  # file band vctrl extra_reference_ua
  local file=$1 band=$2 vc=$3 extra=$4
  {
    deck_head "gamlock oscillator bench, band $band, vctrl $vc V"
    cat <<END
vtank vdd ct 0
vosc vdd vdd_osc 0
vib ib_bias ib_vco 0
ipush vdd ib_vco ${extra}u
END
    oscillator_lines $band $vc ct=ct vdd_osc=vdd_osc ib_out=ib_bias ib_in=ib_vco
    cat <<END
.options method=trap
.control
set num_threads=1
save v(tankp) v(tankn) i(vtank) i(vosc) i(vib) $(stress_nodes)
tran $osc_step $osc_stop 0 $osc_step
let vdiff = v(tankp)-v(tankn)
meas tran first_rise when vdiff=0 rise=1 from=$osc_from to=$osc_stop
meas tran last_rise when vdiff=0 rise=last from=$osc_from to=$osc_stop
meas tran itank avg i(vtank) from=\$&first_rise to=\$&last_rise
meas tran iosc avg i(vosc) from=\$&first_rise to=\$&last_rise
meas tran ibias avg i(vib) from=\$&first_rise to=\$&last_rise
let power_mw = (itank+iosc+ibias)*$vdd*1000
let tail_ma = itank*1000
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
  oscillator_measure "$dir/$name.dat" > "$dir/$name.freq"
  f=$(figure_of freq_hz < "$dir/$name.freq")
  amp=$(figure_of amp_v < "$dir/$name.freq")
  power=$(figure_of power_mw < "$dir/$name.log")
  tail=$(figure_of tail_ma < "$dir/$name.log")
  echo "$band $vc $f $amp $power $tail" > "$dir/$name.row"
  while read -r word device gs gd ds _; do
    if [ "$word" = stress ]; then echo "$name $device $gs $gd $ds"; fi
  done < "$dir/$name.log" > "$dir/$name.stress"
}
# Two runs at a time, which halves the bench's wall time wherever a core is
# free: the list of "band vctrl" lines is shared between two streams.
run_points() {  # list_file
  local first
  sed -n '1~2p' "$1" | while read -r band vc; do run_point $band $vc; done &
  first=$!
  sed -n '2~2p' "$1" | while read -r band vc; do run_point $band $vc; done
  wait $first
}
collect_runs() {
  cat "$dir"/band*_push0.row | sort -k1,1n -k2,2g > "$dir/runs.txt"
  cat "$dir"/band*.stress > "$dir/stress.txt"
}
frequency_at() {  # band vctrl
  local band vc f rest
  while read -r band vc f rest; do
    if [ "$band $vc" = "$1 $2" ]; then echo $f; return 0; fi
  done < "$dir/runs.txt"
  return 1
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
push=$("$measure" pushing-point "$bands" --vctrl-low $vc_low --vctrl-high $vc_high --freq 6.4e9 --vctrl 0.6) ||
  { echo "vco: no band holds 6.4 GHz" >&2; exit 1; }
push_band=$(figure_of band <<< "$push")
push_vc=$(figure_of vctrl <<< "$push")
run_point $push_band $push_vc
run_point $push_band $push_vc $push_ua
cat "$dir/band${push_band}_vc${push_vc}_push0.row" "$dir/band${push_band}_vc${push_vc}_push$push_ua.row" > "$dir/push.txt"
collect_runs

# FIGURES
"$measure" overlap "$bands" > "$dir/overlap.txt"
for name in f_low_ghz f_high_ghz overlap_pct; do
  echo "$name = $(figure_of $name < "$dir/overlap.txt")"
done
"$measure" run-extremes "$dir/runs.txt"
"$measure" pushing "$dir/push.txt"

# The worst of each kind, then the worst of each device group. The run and
# device behind every worst value are kept in worst.txt.
"$measure" stress-worst "$dir/stress.txt" --where "$dir/worst.txt"

bench_minutes
