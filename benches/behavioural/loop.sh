#!/usr/bin/env bash
set -euo pipefail

root=$(pwd)
dir=$(cd "${SIGNOFF_DIR:?run under signoff, which sets SIGNOFF_DIR}" && pwd)
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
vdd=${SIGNOFF_VDD:?}
measure=$root/build/bin/pllmeasure
[ -x "$measure" ] || { echo "loop: $measure is not built (make build)" >&2; exit 1; }

step=3.1p                     # the transistor loop's step, so the detector sees the same edges
release_at=15e-9
settle_time=700e-9
slice_time=20e-9
phase_error_ps=100
transistor_series=${TRANSISTOR_SERIES:-}   # phase_error.txt of a transistor loop run, compared if given

source "$root/benches/lib/sim.sh"

# FIT
bash -e -o pipefail "$root/benches/behavioural/fit.sh" > "$dir/fit.txt"
fitted() { figure_of "$1" < "$dir/fit.txt"; }
band=$(fitted band)
preset_v=$(fitted preset_v)
model="f0=$(fitted f0) v0=$(fitted v0) kvco=$(fitted kvco) kvco2=$(fitted kvco2) cvar=$(fitted cvar)
+ amp=$(fitted amp) delay=$(fitted delay) latency=$(fitted latency) rise=$(fitted rise)"
vmid=$(awk -v v=$vdd 'BEGIN { printf "%.4f", v / 2 }')

# DECK
write_behavioural_deck() {  # file ref_delay pfd_release stop
  local file=$1 delay=$2 pfd_release=$3 stop=$4
  {
    deck_head "gamlock loop with the behavioural oscillator and divider, band $band, preset $preset_v V"
    cat <<END
.include $stdcells
.include $root/benches/lib/loop_sources.sp
.include $root/benches/behavioural/vco_divider.sp

* BIAS
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xunused0 ib_vco 0 bias_load
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load

* OSCILLATOR AND DIVIDER
xosc vctrl tankp tankn fdiv div_release vdd 0 vco_divider params: $model
cw_vctrl vctrl 0 20f                  $ wire estimate, 200 um from the filter to the varactors
xrelease div_rst div_release vdd 0 sg13g2_inv_2
xbuf_div64 fdiv_logic fdiv vdd 0 sg13g2_buf_1
xdiv64 fdiv_logic div64 div_rst vdd 0 tspc2
cw_fdiv fdiv 0 15f                    $ wire estimate, 150 um to the detector and div64
cw_div64 div64 0 20f                  $ logic input and 200 um of wire, estimate

* REFERENCE
xrefbuf ref_in fref vdd 0 refbuf
xbuf_clk_logic fref_logic fref vdd 0 sg13g2_buf_1
xclk_logic fref_logic clk_logic 0 vdd 0 tspc2
cw_fref fref 0 15f                    $ wire estimate, 150 um to the detector and clk_logic
cw_clk_logic clk_logic 0 20f          $ logic clock tree input, estimate

* DETECTOR AND PUMP
xpfd fref fdiv pfd_rst up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl ib_cp pump_en t0 t1 t2 vdd 0 cp
xlpf vctrl preset vmid vdd 0 lpf

* SOURCES
xsources ref_in b0 b1 b2 b3 t0 t1 t2 pump_en pfd_rst preset vco_en div_release vdd 0 loop_sources
+ params: ref_delay=$delay release_at=$release_at pfd_release_at=$pfd_release
+ b0=$(( band & 1 ? 1 : 0 )) b1=$(( band & 2 ? 1 : 0 )) b2=$(( band & 4 ? 1 : 0 )) b3=$(( band & 8 ? 1 : 0 ))
+ t0=1 t1=1 t2=0
.ic v(vctrl)=$preset_v v(xlpf.zero)=$preset_v
.control
save v(ref_in) v(fref) v(fdiv) v(vctrl) v(tankp) v(tankn)
tran $step $stop 0 $step
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat v(ref_in) v(fref) v(fdiv) v(vctrl) vdiff
.endc
.end
END
  } > "$file"
}

# SLICE
# As in the transistor loop: the slice gives the first feedback edge and the
# reference buffer's delay, and the long run starts 100 ps behind at the detector.
write_behavioural_deck "$dir/behavioural_slice.sp" 5e-9 1 $slice_time
simulate "$dir/behavioural_slice.sp"
first_feedback=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fdiv)' --level $vmid | figure_of first_s)
buffered_edge=$("$measure" edges "$dir/behavioural_slice.dat" 'v(fref)' --level $vmid | figure_of first_s)
ref_delay=$(awk -v f=$first_feedback -v b=$buffered_edge -v e=$phase_error_ps 'BEGIN {
  d = 5e-9 + f - e * 1e-12 - b; while (d > 5e-9) d -= 5e-9; while (d <= 0) d += 5e-9; printf "%.6e", d }')
pfd_release=$(awk -v f=$first_feedback -v e=$phase_error_ps 'BEGIN { printf "%.6e", f - e * 1e-12 - 1e-9 }')
total=$(awk -v r=$first_feedback -v s=$settle_time 'BEGIN { printf "%.6e", r + s }')

# LONG RUN
write_behavioural_deck "$dir/behavioural_loop.sp" $ref_delay $pfd_release $total
start=$(date +%s.%N)
simulate "$dir/behavioural_loop.sp"
echo "run_minutes = $(awk -v a=$start -v b=$(date +%s.%N) 'BEGIN { printf "%.2f", (b - a) / 60 }')"

status=0
"$measure" phase "$dir/behavioural_loop.dat" 'v(fref)' 'v(fdiv)' --level $vmid --last 20 \
  --series "$dir/phase_error.txt" > "$dir/phase.txt" || status=$?
[ $status -le 1 ] || exit $status
cat "$dir/phase.txt"
"$measure" freq "$dir/behavioural_loop.dat" vdiff --from $(awk -v t=$total 'BEGIN { print t - 50e-9 }') |
  sed 's/^freq_hz/output_hz/'
echo "band = $band"
echo "preset_v = $preset_v"

# COMPARISON
# Cycle by cycle from the first feedback edge, since both runs start there with
# the same error.
if [ -n "$transistor_series" ]; then
  [ -f "$transistor_series" ] || { echo "loop: no file $transistor_series" >&2; exit 1; }
  paste <(awk '{ print $2 }' "$dir/phase_error.txt") <(awk '{ print $2 }' "$transistor_series") |
    awk 'NF == 2 { d = $1 - $2; s += d * d; n++; if (d < 0) d = -d; if (d > m) m = d }
      END { if (n == 0) exit 1
        printf "compared_cycles = %d\nseries_rms_ps = %.3f\nseries_max_ps = %.3f\n", n, sqrt(s / n), m }'
fi
