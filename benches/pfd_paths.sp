detector and switch driver path delays at zero offset, vctrl held at vmid
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/pfd.sp
.include ../analog/cp.sp
.include ../analog/bias.sp
.include ../analog/refbuf.sp
.include lib/bias_load.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib vmid vdd 0 bias
xload_vco ib_vco 0 bias_load
xload_div1 ib_div1 0 bias_load
xload_div2 ib_div2 0 bias_load
xload_c2s ib_c2s 0 bias_load
xload_buf ib_buf 0 bias_load
vlow low 0 0
* rst must be high at the operating point. A latch left set there puts one
* source alone on the dump node, which then starts near ground and has not
* recovered by the second cycle.
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)               $ the latches start cleared
vhigh high 0 {vdd}

* CLOCKS
* Equal sources, so any skew between ref and fb comes from the two refbufs.
vref refsrc 0 pulse(0 {vdd} 1n 150p 150p 2.35n 5n)
rref refsrc refin 50
xrefbuf refin ref vdd 0 refbuf
cw_ref ref 0 15f
vfb fbsrc 0 pulse(0 {vdd} 1n 150p 150p 2.35n 5n)
rfb fbsrc fbin 50
xfbbuf fbin fb vdd 0 refbuf
cw_fb fb 0 15f

* DETECTOR AND PUMP
x1 ref fb rst high upb dnb turnoff turnoffb vdd 0 pfd
x2 upb dnb turnoff turnoffb pumpout ib high high low vdd 0 cp
vcharge pumpout hold 0
vhold hold 0 {vdd/2}                                     $ vmid

.control
set num_threads=1
option method=trap
tran 5p 11.5n
let half = 0.5*v(vdd)[0]
let vctrl = v(hold)[0]

* EDGES OF THE SECOND CYCLE
meas tran t_ref when v(ref)=$&half rise=1 td=5.5n
meas tran t_fb when v(fb)=$&half rise=1 td=5.5n
meas tran t_upb_fall when v(upb)=$&half fall=1 td=5.5n
meas tran t_dnb_fall when v(dnb)=$&half fall=1 td=5.5n
meas tran t_upgate_fall when v(x2.upgate)=$&half fall=1 td=5.5n
meas tran t_dngate_rise when v(x2.dngate)=$&half rise=1 td=5.5n
meas tran t_turnoff_rise when v(turnoff)=$&half rise=1 td=5.5n
meas tran t_upgate_rise when v(x2.upgate)=$&half rise=1 td=5.5n
meas tran t_dngate_fall when v(x2.dngate)=$&half fall=1 td=5.5n
meas tran charge integ i(vcharge) from=5.5n to=10.5n
meas tran dump_level avg v(x2.dump) from=5.6n to=6.1n

* STAGE DELAYS
let up_latch_ps = (t_upb_fall - t_ref)*1e12
let dn_latch_ps = (t_dnb_fall - t_fb)*1e12
let up_driver_ps = (t_upgate_fall - t_upb_fall)*1e12
let dn_driver_ps = (t_dngate_rise - t_dnb_fall)*1e12
let reset_ps = (t_turnoff_rise - max(t_upb_fall, t_dnb_fall))*1e12
let up_off_ps = (t_upgate_rise - t_turnoff_rise)*1e12
let dn_off_ps = (t_dngate_fall - t_turnoff_rise)*1e12

* SWITCH TIMING
* Skews are the up path less the down path, each from its own detector input.
let on_skew_ps = (t_upgate_fall - t_ref - (t_dngate_rise - t_fb))*1e12
let off_skew_ps = (t_upgate_rise - t_dngate_fall)*1e12
let both_on_ps = (min(t_upgate_rise, t_dngate_fall) - max(t_upgate_fall, t_dngate_rise))*1e12
let charge_fc = charge*1e15
let dump_offset_mv = (dump_level - vctrl)*1e3

echo "up_latch_ps = $&up_latch_ps"
echo "dn_latch_ps = $&dn_latch_ps"
echo "up_driver_ps = $&up_driver_ps"
echo "dn_driver_ps = $&dn_driver_ps"
echo "reset_ps = $&reset_ps"
echo "up_off_ps = $&up_off_ps"
echo "dn_off_ps = $&dn_off_ps"
echo "on_skew_ps = $&on_skew_ps"
echo "off_skew_ps = $&off_skew_ps"
echo "both_on_ps = $&both_on_ps"
echo "charge_fc = $&charge_fc"
echo "dump_offset_mv = $&dump_offset_mv"
.endc
.end
