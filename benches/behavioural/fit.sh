#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "fit: $measure is not built (make build)" >&2; exit 1; }

reference_hz=200e6
target_hz=$(awk -v f=$reference_hz 'BEGIN { printf "%.6e", 32 * f }')
step_at=20e-9                 # vctrl step for the varactor charge
step_v=0.02
release_at=25e-9
pole_c=1.2e-12                # the filter's C2

source "$root/benches/lib/sim.sh"

# BAND AND PRESET VOLTAGE
# The same search as the loop bench, so that the fit is made at its lock point
# and its oscillator runs can be shared through the run folder.
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v / 2 }')
find_preset
points=$preset_points

# OSCILLATOR FIT
# Least squares quadratic in (vctrl - preset) through the four points of the band.
read -r f0 kvco kvco2 < <(echo "$points" | awk -v v0=$preset_v '
  { x = $1 - v0; y = $2; n++
    s0 += 1; s1 += x; s2 += x*x; s3 += x^3; s4 += x^4; t0 += y; t1 += x*y; t2 += x*x*y }
  END {
    if (n < 3) exit 1
    det = s0*(s2*s4 - s3*s3) - s1*(s1*s4 - s3*s2) + s2*(s1*s3 - s2*s2)
    a = (t0*(s2*s4 - s3*s3) - s1*(t1*s4 - s3*t2) + s2*(t1*s3 - s2*t2)) / det
    b = (s0*(t1*s4 - t2*s3) - t0*(s1*s4 - s3*s2) + s2*(s1*t2 - t1*s2)) / det
    c = (s0*(s2*t2 - s3*t1) - s1*(s1*t2 - t1*s2) + t0*(s1*s3 - s2*s2)) / det
    printf "%.6e %.6e %.6e\n", a, b, c }')
fit_error=$(echo "$points" | awk -v v0=$preset_v -v a=$f0 -v b=$kvco -v c=$kvco2 '
  { x = $1 - v0; e = $2 - (a + b*x + c*x*x); if (e < 0) e = -e; if (e > m) m = e }
  END { printf "%.4f", m / 1e6 }')

# Differential peak of the tank at the preset voltage, after start-up.
amp=$(awk 'NR > 1 && $1 >= 10e-9 { x = ($2 < 0) ? -$2 : $2; if (x > m) m = x } END { printf "%.4f", m }' \
  "$dir/osc_b${band}_v$preset_v.dat")

# DIVIDER CHAIN
# The oscillator deck with the whole divider and its loads, and vctrl held by a
# capacitor of C2's size. The first 20 ns give the frequency offset from the
# oscillator deck, a vctrl step then gives the varactors' charge, and the
# release gives the latency and delay.
chain=$dir/chain_b${band}_v$preset_v.sp
{
  deck_head "gamlock divider chain, band $band, vctrl $preset_v V"
  cat <<END
.include $stdcells
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vdd vdd 0 vco
xbank tankp tankn b0 b1 b2 b3 vmid vdd 0 bank
xcoil tankp tankn vdd coil
xbuf tankp tankn clk_out_p clk_out_n ib_buf vdd vdd 0 outbuf
xload clk_out_p clk_out_n vdd_load 0 adc_clock_load
xunused4 ib_cp 0 bias_load
cw_tankp tankp 0 8f                   $ wire estimate, 40 um of Metal5
cw_tankn tankn 0 8f

* DIVIDER
xdiv1 tankp tankn div1p div1n ib_div1 vdd vdd 0 cmldiv_a
xdiv2 div1p div1n div2p div2n ib_div2 vdd vdd 0 cmldiv_b
xc2s div2p div2n div4 ib_c2s vdd 0 c2s
cw_div1p div1p 0 4f                   $ wire estimate, 30 um of Metal2
cw_div1n div1n 0 4f
cw_div2p div2p 0 4f
cw_div2n div2n 0 4f
cw_div4 div4 0 5f                     $ wire estimate, 40 um of Metal2
xrelease div_rst div_release vdd 0 sg13g2_inv_2
xdiv8 div4 div8 div_rst vdd 0 tspc2
xdiv16 div8 div16 div_rst vdd 0 tspc2
xdiv32 div16 fdiv div_rst vdd 0 tspc2

* FEEDBACK LOADS
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
xdiv64 fdiv_logic div64 div_rst vdd 0 tspc2
xflop flop flopb fdiv vdd vdd vdd 0 sg13g2_dfrbp_1   $ detector input
cw_fdiv fdiv 0 15f                    $ wire estimate, 150 um to the detector and div64
cw_div64 div64 0 20f

* SOURCES
vb0 b0 0 {$(( band & 1 ? 1 : 0 ))*vdd}
vb1 b1 0 {$(( band & 2 ? 1 : 0 ))*vdd}
vb2 b2 0 {$(( band & 4 ? 1 : 0 ))*vdd}
vb3 b3 0 {$(( band & 8 ? 1 : 0 ))*vdd}
vctl vctrl_src 0 pwl(0 $preset_v $step_at $preset_v $(awk -v t=$step_at 'BEGIN { print t + 50e-12 }') $(awk -v v=$preset_v -v d=$step_v 'BEGIN { print v + d }'))
rctl vctrl_src vctrl 100
cpole vctrl 0 $pole_c
vrelease release_src 0 pwl(0 0 $release_at 0 $(awk -v t=$release_at 'BEGIN { print t + 50e-12 }') {vdd})
rrelease release_src div_release 200
.ic v(tankp)=$(kick -0.05) v(tankn)=$(kick 0.05)
.control
tran 3.1p $(awk -v t=$release_at 'BEGIN { print t + 6e-9 }') 0 3.1p
meas tran charge_before integ i(vctl) from=$(awk -v t=$step_at 'BEGIN { print t - 4e-9 }') to=$step_at
meas tran charge_after integ i(vctl) from=$step_at to=$(awk -v t=$step_at 'BEGIN { print t + 4e-9 }')
let cvar = -(charge_after-charge_before)/$step_v-$pole_c
echo "cvar = \$&cvar"
let vdiff = v(tankp)-v(tankn)
let div1 = v(div1p)-v(div1n)
let div2 = v(div2p)-v(div2n)
set wr_singlescale
set wr_vecnames
wrdata ${chain%.sp}.dat vdiff div1 div2 v(div4) v(div8) v(div16) v(fdiv) v(div_release)
.endc
.end
END
} > "$chain"
simulate "$chain"
cvar=$(figure_line "${chain%.sp}.log" cvar | figure_of cvar)

# The oscillator deck runs about 3 MHz faster than the loop at tt. Its vctrl sits
# behind 8.8 kohm, so the tank's second harmonic moves the varactors (2 MHz of
# it), and cmldiv_a drives a wire estimate instead of the next stages. The fitted
# curve is moved by the chain deck's difference at the preset voltage.
f_chain=$("$measure" freq "${chain%.sp}.dat" vdiff --from 10e-9 --to $step_at | figure_of freq_hz)
f_deck=$("$measure" freq "$dir/osc_b${band}_v$preset_v.dat" vdiff --from 10e-9 --to $step_at | figure_of freq_hz)
chain_offset=$(awk -v a=$f_chain -v b=$f_deck 'BEGIN { printf "%.6e", a - b }')
f0=$(awk -v f=$f0 -v d=$chain_offset 'BEGIN { printf "%.6e", f + d }')

# Crossings of one column: time and direction (1 rising, -1 falling).
crossings() {  # column level
  awk -v c=$1 -v l=$2 'NR > 1 {
    if (NR > 2 && (p - l) * ($c - l) < 0) printf "%.6e %d\n", t + (l - p) * ($1 - t) / ($c - p), ($c > p) ? 1 : -1
    t = $1; p = $c }' "${chain%.sp}.dat"
}
last_before() {  # column level direction time: the last such crossing before time
  crossings $1 $2 | awk -v d=$3 -v t=$4 '$2 == d && $1 < t { x = $1 } END { if (x == "") exit 1; print x }'
}
vmid_chain=$(awk -v v=$vdd 'BEGIN { print v / 2 }')
released=$(crossings 9 $vmid_chain | awk '$2 == 1 { print $1; exit }')
read -r first second < <(crossings 8 $vmid_chain | awk -v r=$released '$2 == 1 && $1 > r { printf "%s ", $1 }'; echo)
[ -n "${second:-}" ] || { echo "fit: fewer than two feedback edges after release" >&2; exit 1; }
latency=$(awk -v a=$released -v b=$first 'BEGIN { printf "%.4e", b - a }')

# Walk the second edge back through the chain to the falling tank crossing that
# clocked it: every stage answers the last edge of the polarity that clocks it.
t=$second
t=$(last_before 7 $vmid_chain 1 $t)      # div16 rising
t=$(last_before 6 $vmid_chain 1 $t)      # div8 rising
t=$(last_before 5 $vmid_chain 1 $t)      # div4 rising
t=$(last_before 4 0 1 $t)                # c2s follows div2 without inversion
t=$(last_before 3 0 -1 $t)               # both latches of cmldiv_b change on a falling div1
t=$(last_before 2 0 -1 $t)               # and those of cmldiv_a on a falling tank crossing
delay=$(awk -v a=$t -v b=$second 'BEGIN { printf "%.4e", b - a }')

# 10-90% rise of the loaded feedback edge.
rise=$(awk -v e=$second -v lo=$(awk -v v=$vdd 'BEGIN { print 0.1 * v }') -v hi=$(awk -v v=$vdd 'BEGIN { print 0.9 * v }') '
  NR > 2 && $1 > e - 200e-12 && $1 < e + 200e-12 {
    if (p < lo && $8 >= lo) a = t + (lo - p) * ($1 - t) / ($8 - p)
    if (p < hi && $8 >= hi) b = t + (hi - p) * ($1 - t) / ($8 - p) }
  { t = $1; p = $8 }
  END { if (a == "" || b == "") exit 1; printf "%.4e", b - a }' "${chain%.sp}.dat")

echo "band = $band"
echo "preset_v = $preset_v"
echo "f0 = $f0"
echo "v0 = $preset_v"
echo "kvco = $kvco"
echo "kvco2 = $kvco2"
echo "fit_error_mhz = $fit_error"
echo "chain_offset_mhz = $(awk -v d=$chain_offset 'BEGIN { printf "%.4f", d / 1e6 }')"
echo "amp = $amp"
echo "cvar = $cvar"
echo "latency = $latency"
echo "delay = $delay"
echo "rise = $rise"
