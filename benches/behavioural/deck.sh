# The loop deck with the behavioural oscillator and divider in place of the
# transistor ones. Expects what benches/lib/sim.sh expects, and measure, band,
# preset_v, release_at, reference_hz and step_hz.

# The behavioural oscillator leaves no tank to resolve, so the deck may take
# steps up to 20 ps. vctrl then follows the 10 ps run within 0.05 mV, and
# settled_ps, timed by the cubic through the samples around each edge, moves by
# 0.08 ps and the mean error by 0.3 ps (note on the loop bench within the CI
# budget).
behavioural_step=20p

# BEHAVIOURAL OSCILLATOR
# Its f(vctrl) is the loop model's own curve of the band, every 10 mV, and its
# amplitude, varactor load, divider delay, release latency and edge come from
# the same block runs as the model's parameters, so that the settling run and
# the model describe one oscillator. Writes oscillator_curve.inc and sets model.
behavioural_oscillator() {  # params blocks_folder
  local params=$1 blocks=$2 f0 amp cvar
  "${model_tool:-$root/build/bin/pllmodel}" curve "$params" --band $band --step 0.01 > "$dir/oscillator_curve.txt"
  "$measure" curve-pwl "$dir/oscillator_curve.txt" > "$dir/oscillator_curve.inc" || {
    echo "behavioural: no curve of band $band in $params" >&2; return 1; }
  f0=$("${model_tool:-$root/build/bin/pllmodel}" curve "$params" --band $band --lock-hz $target_hz | figure_of lock_freq_hz)
  amp=$("$measure" nearest-amplitude "$blocks/oscillator.txt" --band $band --vctrl $preset_v | figure_of amp_v) || {
    echo "behavioural: no amplitude of band $band" >&2; return 1; }
  cvar=$(figure_line "$blocks/filter.log" varactor_side_f | figure_of varactor_side_f)
  model="f0=$f0 amp=$amp cvar=$cvar delay=$(figure_of tank_to_fdiv_s < "$blocks/divider.txt")
+ latency=$(figure_of release_latency_s < "$blocks/divider.txt") rise=$(figure_of fdiv_rise_s < "$blocks/divider.txt")"
}

write_behavioural_deck() {  # file ref_delay pfd_release stop [step_at]
  local file=$1 delay=$2 pfd_release=$3 stop=$4 step_at=${5:-1}
  {
    deck_head "gamlock loop with the behavioural oscillator and divider, band $band, preset $preset_v V"
    cat <<END
.include $stdcells
.include $root/benches/lib/loop_sources.sp
.include $dir/oscillator_curve.inc
.include $root/benches/behavioural/vco_divider.sp

* BIAS
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xunused0 ib_vco 0 bias_load
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load

* LOGIC OUTPUT BUFFERS
xbuf_trim0 trim0_drv t0 vdd 0 sg13g2_buf_1
xbuf_trim1 trim1_drv t1 vdd 0 sg13g2_buf_1
xbuf_trim2 trim2_drv t2 vdd 0 sg13g2_buf_1
xbuf_pump_en pump_en_drv pump_en vdd 0 sg13g2_buf_1
xbuf_pfd_rst pfd_rst_b pfd_rst vdd 0 sg13g2_inv_1
xbuf_preset preset_drv preset vdd 0 sg13g2_buf_1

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
* The detector's release is retimed as in pll.sp. The behavioural divider is
* released by the source alone, which keeps its first edge where the
* settling run's start needs it.
xretime_pfd pfd_run pfd_reset fref_logic vdd pfd_rst_b vdd 0 sg13g2_dfrbp_1
xpfd fref fdiv pfd_reset pump_en_drv upb dnb turnoff turnoffb vdd 0 pfd
xcp upb dnb turnoff turnoffb vctrl ib_cp trim0_drv trim1_drv trim2_drv vdd 0 cp
xlpf vctrl preset_drv vmid vdd 0 lpf

* SOURCES
xsources ref_in b0 b1 b2 b3 t0 t1 t2 pump_en pfd_rst preset vco_en div_release vdd 0 loop_sources
+ params: ref_delay=$delay ref_hz=$reference_hz step_at=$step_at step_hz=$step_hz
+ release_at=$release_at pfd_release_at=$pfd_release
+ b0=$(( band & 1 ? 1 : 0 )) b1=$(( band & 2 ? 1 : 0 )) b2=$(( band & 4 ? 1 : 0 )) b3=$(( band & 8 ? 1 : 0 ))
+ t0=1 t1=1 t2=0
.ic v(vctrl)=$preset_v v(xlpf.zero)=$preset_v
.control
save v(ref_in) v(fref) v(fdiv) v(vctrl)
tran $behavioural_step $stop 0 $behavioural_step
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat v(ref_in) v(fref) v(fdiv) v(vctrl)
.endc
.end
END
  } > "$file"
}

# OSCILLATOR CHECK
# The behavioural oscillator alone, vctrl held at the preset voltage for 10 ns,
# then 5 mV below and 5 mV above it for 10 ns each: the frequency at the preset
# voltage and the local gain there as a central difference, which the model's
# derivative at the lock point matches where the gain itself changes with vctrl.
write_behavioural_gain_deck() {  # file
  local file=$1 below above
  below=$("$measure" vctrl-step --vctrl $preset_v --step-v -0.005 | figure_of vctrl_v)
  above=$("$measure" vctrl-step --vctrl $preset_v --step-v 0.005 | figure_of vctrl_v)
  {
    echo "gamlock behavioural oscillator at $preset_v, $below and $above V"
    echo ".include $dir/oscillator_curve.inc"
    echo ".include $root/benches/behavioural/vco_divider.sp"
    echo "vdd vdd 0 $vdd"
    echo "vctl vctrl 0 pwl(0 $preset_v 10n $preset_v 10.01n $below 20n $below 20.01n $above)"
    echo "vrelease div_release 0 $vdd"
    echo "xosc vctrl tankp tankn fdiv div_release vdd 0 vco_divider params: $model"
    cat <<END
.control
set num_threads=1
tran 1p 30n 0 1p
let vdiff = v(tankp)-v(tankn)
set wr_singlescale
set wr_vecnames
wrdata ${file%.sp}.dat vdiff
.endc
.end
END
  } > "$file"
}

behavioural_gain_figures() {  # wrdata file of that deck: frequency and local gain lines
  local at low high
  at=$("$measure" freq "$1" vdiff --from 2e-9 --to 10e-9 | figure_of freq_hz)
  low=$("$measure" freq "$1" vdiff --from 12e-9 --to 20e-9 | figure_of freq_hz)
  high=$("$measure" freq "$1" vdiff --from 22e-9 --to 30e-9 | figure_of freq_hz)
  "$measure" tuning --name osc_behavioural --hz $at --low-hz $low --high-hz $high --step-v 0.01
}
