#!/usr/bin/env bash
set -euo pipefail

# A lower priority leaves the cores to the loop bench, the longest chain of runs
# when every bench and corner runs at once.
renice -n 5 -p $$ > /dev/null

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=$(realpath "${SIGNOFF_HEADER:?}")
netlist=$(realpath "${SIGNOFF_NETLIST:?}")
vdd=${SIGNOFF_VDD:?}

measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "pfd_cp: $measure is not built" >&2; exit 1; }

source "$root/benches/lib/sim.sh"
source "$root/benches/lib/blocks.sh"

reference_hz=200e6
lock_hz=6.4e9
period=5e-9
fb_delay=1.9e-9               # first divider clock edge, after the release at 1 ns
pfd_release=1.5e-9
measured="2 3 4"              # cycles on the offset staircase, after two to settle
stop=24.7e-9
step_ps=10                    # offsets of the staircase around its centre
levels=$("$measure" pump-levels --vdd $vdd --margin 0.3)
read -r _ vmid _ <<< "$levels"

# DECK
reference_edges() {  # shifts in ps, one a cycle: PWL points of 150 ps edges
  "$measure" reference-pwl "$1" --start 2e-9 --period $period --ramp 150e-12
}

# Every run writes the same netlist and changes only the .param line, so a
# mismatch sample draws the same devices in every run. A run keeps only the
# vectors that the measurements read, which saves a few percent of its time and
# changes no figure.
write_deck() {  # file level reference_shifts stop pump_load
  local file=$1 edges
  edges=$(reference_edges $3)
  {
    cat <<END
gamlock detector and pump at vctrl $2 V
.include $header
.include $netlist
.include $stdcells
.include $root/benches/lib/bias_load.sp
.param level=$2 fb_delay=$fb_delay pfd_release=$pfd_release
vdd vdd 0 {vdd}

* BIAS
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias
xload_div1 ib_div1 0 bias_load
xload_div2 ib_div2 0 bias_load
xload_c2s ib_c2s 0 bias_load
xload_buf ib_buf 0 bias_load

* VARACTORS ON VCTRL
* The oscillator is off and its tank is an AC ground at vdd, where the coil's
* centre tap holds it.
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vco_en bypass vdd 0 vco
vtankp tankp 0 {vdd}
vtankn tankn 0 {vdd}
ven_vco vco_en_src 0 0
rven_vco vco_en_src vco_en 200
vbypass bypass_src 0 {vdd}
rbypass bypass_src bypass 200
cw_vctrl vctrl 0 20f                 $ the top level's vctrl wire estimate

* REFERENCE
vref ref_src 0 pwl($edges)
rref ref_src ref_in 50               $ pin driver impedance
xrefbuf ref_in fref vdd 0 refbuf
xbuf_clk_logic fref_logic fref vdd 0 sg13g2_buf_1
xclk_logic fref_logic clk_logic 0 vdd 0 tspc2
cw_fref fref 0 15f
cw_clk_logic clk_logic 0 20f

* FEEDBACK
vdiv8 div8_src 0 pulse(0 {vdd} {fb_delay} 50p 50p 575p 1.25n)
rdiv8 div8_src div8 200
vrelease release_src 0 pwl(0 0 1n 0 1.05n {vdd})
rrelease release_src div_release 200
xrelease div_rst div_release vdd 0 sg13g2_inv_2
xdiv16 div8 div16 div_rst vdd 0 tspc2
xdiv32 div16 fdiv div_rst vdd 0 tspc2
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
xdiv64 fdiv_logic div64 div_rst vdd 0 tspc2
cw_fdiv fdiv 0 15f
cw_div64 div64 0 20f

* DETECTOR, PUMP AND FILTER
vpfd pfd_src 0 pwl(0 {vdd} {pfd_release} {vdd} {pfd_release + 50p} 0)
rpfd pfd_src pfd_rst 200
vpump pump_src 0 {vdd}
rpump pump_src pump_en 200
vt0 t0_src 0 {vdd}
vt1 t1_src 0 {vdd}
vt2 t2_src 0 0
rt0 t0_src trim0 200
rt1 t1_src trim1 200
rt2 t2_src trim2 200
vpreset preset_src 0 0
rpreset preset_src preset 200
xpfd fref fdiv pfd_rst pump_en upb dnb turnoff turnoffb vdd 0 pfd
xcp upb dnb turnoff turnoffb pumpout ib_cp trim0 trim1 trim2 vdd 0 cp
vcharge pumpout ${5:-vctrl} 0
vhold hold 0 {level}
xlpf vctrl preset vmid vdd 0 lpf
.ic v(vctrl)={level} v(xlpf.zero)={level}
* At ff_cold gmin stepping fails before source stepping finds the operating
* point, and its warning would void the run, so source stepping goes first.
.option gminsteps=0

.control
set num_threads=1
option trtol=1
save v(vdd) v(fref) v(fdiv) v(vctrl) i(vcharge) v(xcp.upgate) v(xcp.dngate)
tran 10p $4
END
    cat
    echo ".endc"
    echo ".end"
  } > "$file"
}

# CYCLE MEASUREMENTS
# Each cycle runs from halfway before its reference edge to halfway after, and
# prints its offset at the detector's inputs, net pump charge, the in-phase and
# quadrature parts of the vctrl ripple at the reference frequency (a straight
# line through the end points removed) and the time both switches are on.
windows=$("$measure" cycle-windows --cycles "$measured" --period $period --lead 0.4e-9)
cycle_lines() {
  local k from to
  echo "let half = 0.5*v(vdd)[0]"
  while read -r k from to; do
    cat <<END
meas tran ref_edge when v(fref)=\$&half rise=1 td=$from
meas tran fb_edge when v(fdiv)=\$&half rise=1 td=$from
meas tran charge integ i(vcharge) from=$from to=$to
meas tran v_from find v(vctrl) at=$from
meas tran v_to find v(vctrl) at=$to
let ripple = v(vctrl) - v_from - (v_to - v_from)*(time - $from)/($to - $from)
let in_phase = ripple*cos(2*pi*$reference_hz*time)
let quadrature = ripple*sin(2*pi*$reference_hz*time)
meas tran sum_i integ in_phase from=$from to=$to
meas tran sum_q integ quadrature from=$from to=$to
meas tran up_on when v(xcp.upgate)=\$&half fall=1 td=$from
meas tran up_off when v(xcp.upgate)=\$&half rise=1 td=$from
meas tran dn_on when v(xcp.dngate)=\$&half rise=1 td=$from
meas tran dn_off when v(xcp.dngate)=\$&half fall=1 td=$from
let both_from = max(up_on, dn_on)
let both_to = min(up_off, dn_off)
let offset_ps = 1e12*(fb_edge - ref_edge)
let charge_fc = 1e15*charge
let ripple_i_mv = 2e3*sum_i/($to - $from)
let ripple_q_mv = 2e3*sum_q/($to - $from)
let both_on_ps = 1e12*(both_to - both_from)
echo "cycle $k \$&offset_ps \$&charge_fc \$&ripple_i_mv \$&ripple_q_mv \$&both_on_ps"
END
  done <<< "$windows"
}

# CALIBRATION AND PUMP CURRENTS
# The first edges fix the source shift that sets a given offset. The next two
# cycles leave one switch on alone for 1.5 ns each, with the pump output held
# at vmid instead of the filter, which gives this sample's up and down currents.
# Only the pump output line differs from the staircase decks, so a mismatch
# sample draws the same devices.
write_deck "$dir/calibration.sp" $vmid 0,-1500,1500 13.8e-9 hold <<END
let half = 0.5*v(vdd)[0]
meas tran ref_edge when v(fref)=\$&half rise=1
meas tran fb_edge when v(fdiv)=\$&half rise=1
let offset_ps = 1e12*(fb_edge - ref_edge)
echo "first_offset_ps = \$&offset_ps"
meas tran up_end when v(fdiv)=\$&half rise=2
meas tran dn_end when v(fref)=\$&half rise=3
let up_from = up_end - 0.5e-9
let up_to = up_end - 0.1e-9
let dn_from = dn_end - 0.5e-9
let dn_to = dn_end - 0.1e-9
meas tran up_current avg i(vcharge) from=\$&up_from to=\$&up_to
meas tran dn_current avg i(vcharge) from=\$&dn_from to=\$&dn_to
let up_ua = 1e6*up_current
let dn_ua = -1e6*dn_current
let mismatch = 200*(up_ua - dn_ua)/(up_ua + dn_ua)
echo "up_ua_mid = \$&up_ua"
echo "dn_ua_mid = \$&dn_ua"
echo "pump_mismatch_pct_mid = \$&mismatch"
END
simulate "$dir/calibration.sp"
first_offset=$(figure_line "$dir/calibration.log" first_offset_ps)
first_offset=${first_offset#* = }
for name in up_ua_mid dn_ua_mid pump_mismatch_pct_mid; do figure_line "$dir/calibration.log" $name; done

# OFFSET STAIRCASE AT EACH CONTROL VOLTAGE
# Cycles 0 and 1 sit at the centre, and the measured cycles step through it.
# A straight line through the measured cycles gives zero net charge, the pump
# current (its slope) and the ripple there. A zero outside the staircase moves
# its centre there for a second run.
centre=-5
results=""
names=(0p3 mid high)
index=0
declare -A fit
for level in $levels; do
  for attempt in 1 2; do
    shifts=$("$measure" staircase-shifts --first $first_offset --centre $centre --step $step_ps)
    write_deck "$dir/level_$level.sp" $level $shifts $stop < <(cycle_lines)
    simulate "$dir/level_$level.sp"
    grep "^cycle" "$dir/level_$level.log" > "$dir/level_$level.cycles"
    fitted=$("$measure" staircase-fit "$dir/level_$level.cycles" --centre $centre --step $step_ps) ||
      { echo "pfd_cp: the staircase at $level V gave no zero crossing" >&2; exit 1; }
    while read -r name _ value; do fit[$name]=$value; done <<< "$fitted"
    centre=${fit[zero_ps]}
    [ "${fit[zero_inside]}" = 1 ] && break
  done
  results+="${names[index]} ${fit[zero_ps]} ${fit[icp_ua]} ${fit[ripple_mv]} ${fit[both_on_ps]}
"
  index=$((index + 1))
done

# OSCILLATOR AMPLITUDE
# The varactor network below is driven at the smallest swing of any band, where
# its capacitance turns over most sharply: band 15 at vctrl 0.3 V, the lowest
# frequency. That point lies below the lock range, so the spur errs high. Under
# mismatch the run draws this sample's devices.
amp_band=15
amp_vctrl=0.3
{
  deck_head "gamlock oscillator amplitude, band $amp_band, vctrl $amp_vctrl V"
  oscillator_lines $amp_band $amp_vctrl
  cat <<END
.control
set num_threads=1
save v(tankp) v(tankn)
tran $osc_step $osc_stop 0 $osc_step
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata $dir/amplitude.dat vdiff
.endc
.end
END
} > "$dir/amplitude.sp"
simulate "$dir/amplitude.sp"
oscillator_measure "$dir/amplitude.dat" > "$dir/amplitude.txt"
amplitude=$(figure_of amp_v < "$dir/amplitude.txt")
echo "osc_amp_v = $amplitude"

# OSCILLATOR GAIN
# The varactor network alone, its tank nodes driven by a 6.4 GHz differential
# sine of that amplitude. The fundamental current gives the effective
# capacitance at each vctrl, and the coil's inductance turns its local slope
# into Kvco at 6.56 GHz, the highest lock frequency (Kvco grows as f cubed).
# The deck differs from the detector decks, so under mismatch it draws its
# own sample.
inductance=$(sed -n '/^\.subckt coil /{s/.* l=\([^ ]*\).*/\1/;s/n$/e-9/;p}' "$root/benches/lib/coil.sp")
gain_points=$("$measure" vctrl-sweep --vdd $vdd --margin 0.3 --steps 12)
drive=$("$measure" drive-amplitude --swing $amplitude)
cat > "$dir/gain.sp" <<END
gamlock varactor gain
.include $header
.include $netlist
vdd vdd 0 {vdd}
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib 0 vdd vdd 0 vco
iib vdd ib 50u
vtankp tankp 0 sin({vdd} $drive 6.4g 0 0 0)
vtankn tankn 0 sin({vdd} $drive 6.4g 0 0 180)
vctl vctrl 0 0.6
.control
set num_threads=1
save i(vtankp)
foreach level $gain_points
  alter vctl dc=\$level
  tran 3.1p 1.57n 0 3.1p
  let in_phase = i(vtankp)*cos(2*pi*6.4e9*time)
  meas tran sum_i integ in_phase from=0.78125n to=1.5625n
  let c_side = -sum_i/($drive*pi*6.4e9*0.78125e-9)
  echo "gain_point \$level \$&c_side"
  destroy all
end
.endc
.end
END
simulate "$dir/gain.sp"
gain=$("$measure" varactor-gain "$dir/gain.log" --inductance "$inductance" --freq 6.56e9 --points 13) ||
  { echo "pfd_cp: no oscillator gain from $dir/gain.log" >&2; exit 1; }
kvco=$(figure_of kvco_max_mhz_v <<< "$gain")

# LOCK POINT
# The band that the logic's search picks for 6.4 GHz, from runs of the
# oscillator test circuit at the bias block's vmid, and the vctrl where that
# band runs at 6.4 GHz, linear between its runs on either side. The loop bench
# searches the same way, so both benches read the error at one lock point.
lock_point() {  # sets lock_band and lock_vctrl
  local levels vmid table=$dir/oscillator.txt step point measured_vmid
  plain_deck "$root/benches/blocks/bias_op.sp" "$dir/bias_op.sp" && simulate "$dir/bias_op.sp" &&
    measured_vmid=$(figure_of vmid < "$dir/bias_op.log") &&
    levels=$("$measure" bench-levels --vdd $vdd --vmid $measured_vmid) || return 1
  vmid=$(level_of vmid) || return 1
  : > "$table"
  band_search "$table" $lock_hz || return 1
  lock_band=$search_band
  while step=$("$measure" lock-search "$table" --band $lock_band --freq $lock_hz --top $(level_of vctrl_high_v)); do
    lock_vctrl=$(figure_of lock_vctrl <<< "$step" 2> /dev/null) && return 0
    point=$(figure_of run_vctrl <<< "$step") || return 1
    echo "$lock_band $point" > "$dir/lock_$point.txt"
    run_oscillator_points lock_$point "$dir/lock_$point.txt" "$table" || return 1
  done
  return 1
}

# A sample's error is not the mismatch-free one that the loop is compared
# with, so a sample skips the lock search, which is about a sixth of its CPU,
# and prints no static_error_nomismatch_ps. Only a sample's header loads the
# kit's mismatch sections (mos_tt_mismatch and the like).
lock_vctrl=
if ! grep -qi '^\.lib .*_mismatch' "$header"; then
  lock_point || { echo "pfd_cp: no lock point at $lock_hz Hz" >&2; exit 1; }
fi

# FIGURES
# Errors are signed as the loop's (feedback early is negative). Under mismatch
# they are this sample's figures.
"$measure" pump-figures <(printf "%s" "$results") --kvco $kvco --ref $reference_hz
if [ -n "$lock_vctrl" ]; then
  "$measure" zero-at <(printf "%s" "$results") --levels "$levels" --vctrl $lock_vctrl
  echo "lock_band = $lock_band"
  echo "lock_vctrl_v = $lock_vctrl"
fi
echo "$gain"
bench_minutes
