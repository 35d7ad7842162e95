charge pump currents, trim and switch overlap
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/pfd.sp
.include ../analog/cp.sp
.include ../analog/lpf.sp
.include ../analog/bias.sp
.include lib/bias_load.sp

* SUPPLY AND BIAS
* Each pump takes ib_cp from its own bias block, as on the chip.
vdd vdd 0 {vdd}
xbias1 ib1_vco ib1_div1 ib1_div2 ib1_c2s ib1_buf ib1 vmid vdd 0 bias
xbias2 ib2_vco ib2_div1 ib2_div2 ib2_c2s ib2_buf ib2 vmid2 vdd 0 bias
xload1_vco ib1_vco 0 bias_load
xload1_div1 ib1_div1 0 bias_load
xload1_div2 ib1_div2 0 bias_load
xload1_c2s ib1_c2s 0 bias_load
xload1_buf ib1_buf 0 bias_load
xload2_vco ib2_vco 0 bias_load
xload2_div1 ib2_div1 0 bias_load
xload2_div2 ib2_div2 0 bias_load
xload2_c2s ib2_c2s 0 bias_load
xload2_buf ib2_buf 0 bias_load
vlow low 0 0
vhigh high 0 {vdd}

* STATIC PUMP
* Logic levels behind 1 kohm, output held by a measurement source.
vupb upbsrc 0 {vdd}
vdnb dnbsrc 0 {vdd}
voff offsrc 0 0
voffb offbsrc 0 {vdd}
vtrim0 t0src 0 {vdd}
vtrim1 t1src 0 {vdd}
vtrim2 t2src 0 0
rupb upbsrc upb1 1k
rdnb dnbsrc dnb1 1k
roff offsrc off1 1k
roffb offbsrc offb1 1k
rtrim0 t0src trim0 1k
rtrim1 t1src trim1 1k
rtrim2 t2src trim2 1k
vhold hold 0 {vdd/2}
x1 upb1 dnb1 off1 offb1 hold ib1 trim0 trim1 trim2 vdd 0 cp

* DETECTOR, PUMP AND FILTER
.param enlevel={vdd} rstlevel=0 vstart={vdd/2}
ven ensrc 0 {enlevel}
ren ensrc en2 1k
vrst rstsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n {rstlevel})     $ the latches start cleared
rrst rstsrc rst2 1k
vref refsrc 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rref refsrc ref 200
cref ref 0 5f
vfb fbsrc 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rfb fbsrc fb 200
cfb fb 0 5f
x2 ref fb rst2 en2 upb2 dnb2 off2 offb2 vdd 0 pfd
x3 upb2 dnb2 off2 offb2 pumpout ib2 high high low vdd 0 cp
vcharge pumpout vctrl 0
x4 vctrl low vmid vdd 0 lpf
cvar vctrl 0 0.3p                                        $ varactors' control side
.ic v(vctrl)={vstart} v(x4.zero)={vstart}

.control
set num_threads=1
option method=trap
op
let supply = v(vdd)
let level_mid = v(vmid)
let level_high = supply - 0.3
set level1 = 0.3
set level2 = "$&level_mid"
set level3 = "$&level_high"
set supply = "$&supply"
destroy all

* UP AND DOWN CURRENTS
* The source into hold reads positive for the up current and negative for the down current.
foreach index 1 2 3
  if $index = 1
    set level = $level1
    set name = "0p3"
  end
  if $index = 2
    set level = $level2
    set name = mid
  end
  if $index = 3
    set level = $level3
    set name = high
  end
  alter vhold dc = $level
  alter vupb dc = 0
  alter vdnb dc = $supply
  op
  let up_ua = 1e6*i(vhold)
  set up_text = "$&up_ua"
  destroy all
  alter vupb dc = $supply
  alter vdnb dc = 0
  op
  let dn_ua = -1e6*i(vhold)
  let up_ua = $up_text
  let mismatch = 200*(up_ua - dn_ua)/(up_ua + dn_ua)
  echo "up_ua_$name = $&up_ua"
  echo "dn_ua_$name = $&dn_ua"
  echo "mismatch_pct_$name = $&mismatch"
  destroy all
end

* TRIM CODES AT VMID
alter vhold dc = $level2
foreach code 0 3 7
  if $code = 0
    alter vtrim0 dc = 0
    alter vtrim1 dc = 0
    alter vtrim2 dc = 0
  end
  if $code = 3
    alter vtrim0 dc = $supply
    alter vtrim1 dc = $supply
    alter vtrim2 dc = 0
  end
  if $code = 7
    alter vtrim0 dc = $supply
    alter vtrim1 dc = $supply
    alter vtrim2 dc = $supply
  end
  op
  let icp = -1e6*i(vhold)
  echo "icp_ua_code$code = $&icp"
  destroy all
end
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = 0

* SWITCH OVERLAP WITH THE DETECTOR
tran 10p 30n
let half = 0.5*v(vdd)[0]
meas tran up_on when v(x3.upgate)=$&half fall=1 td=21.5n
meas tran up_off when v(x3.upgate)=$&half rise=1 td=21.5n
meas tran dn_on when v(x3.dngate)=$&half rise=1 td=21.5n
meas tran dn_off when v(x3.dngate)=$&half fall=1 td=21.5n
let both_on_ps = (min(up_off, dn_off) - max(up_on, dn_on))*1e12
echo "bothon_ps = $&both_on_ps"
destroy all

* TRISTATE
* pump_en low with the detector running must leave no charge on the filter.
alterparam enlevel = 0
reset
tran 10p 30n
meas tran charge integ i(vcharge) from=10n to=30n
let tristate_fc = charge*1e15/4
echo "tristate_fc_per_cycle = $&tristate_fc"
destroy all

* STANDBY DRIFT
* Detector held in reset and pump tristated, with vctrl at vdd - 0.3 V where the preset switch leaks most.
alterparam rstlevel = $supply
alterparam vstart = $level3
reset
tran 1n 2u
meas tran v_start find v(vctrl) at=0.1u
meas tran v_end find v(vctrl) at=2u
let drift_mv_per_us = (v_end - v_start)*1e3/1.9
echo "standby_drift_mv_per_us = $&drift_mv_per_us"
.endc
.end
