detector driving the pump, switch pulses near zero offset
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/pfd.sp
.include ../analog/cp.sp
.include ../analog/lpf.sp
.include ../analog/bias.sp
.include ../analog/refbuf.sp
.include lib/bias_load.sp
.param offset=0

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib vmid vdd 0 bias
xload_vco ib_vco 0 bias_load
xload_div1 ib_div1 0 bias_load
xload_div2 ib_div2 0 bias_load
xload_c2s ib_c2s 0 bias_load
xload_buf ib_buf 0 bias_load
vlow low 0 0
vrst rst 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)               $ the latches start cleared
vhigh high 0 {vdd}

* CLOCKS
* Both inputs come through refbuf, whose output stage the last divider stage
* shares, with the detector inputs' wires.
vref refsrc 0 pulse(0 {vdd} 2n 150p 150p 2.35n 5n)
rref refsrc refin 50
xrefbuf refin ref vdd 0 refbuf
cw_ref ref 0 15f
vfb fbsrc 0 pulse(0 {vdd} {2n + offset} 150p 150p 2.35n 5n)
rfb fbsrc fbin 50
xfbbuf fbin fb vdd 0 refbuf
cw_fb fb 0 15f

* DETECTOR, PUMP AND FILTER
x1 ref fb rst high upb dnb off offb vdd 0 pfd
x2 upb dnb off offb vctrl ib high high low vdd 0 cp
x3 vctrl low vmid vdd 0 lpf
cvar vctrl 0 0.3p                                        $ varactors' control side
.ic v(vctrl)={vdd/2} v(x3.zero)={vdd/2}

.control
set num_threads=1
option method=trap
* up and down widths at +1 and -1 ps, and the net widths at -1, 0 and +1 ps
let widths = vector(4)
let nets = vector(3)
let index = 0
foreach shift -1p 0 1p
  alterparam offset = $shift
  reset
  tran 5p 30n
  let half = 0.5*v(vdd)[0]

  * SWITCH EDGES IN THE SIXTH CYCLE
  meas tran up_on when v(x2.upgate)=$&half fall=1 td=26.5n
  meas tran up_off when v(x2.upgate)=$&half rise=1 td=26.5n
  meas tran dn_on when v(x2.dngate)=$&half rise=1 td=26.5n
  meas tran dn_off when v(x2.dngate)=$&half fall=1 td=26.5n
  let up_ps = (up_off - up_on)*1e12
  let dn_ps = (dn_off - dn_on)*1e12
  let both_on_ps = (min(up_off, dn_off) - max(up_on, dn_on))*1e12
  echo "offset $shift: up $&up_ps ps, down $&dn_ps ps, both on $&both_on_ps ps"
  let nets[index] = up_ps - dn_ps
  if index = 1
    echo "bothon_ps = $&both_on_ps"
  else
    let widths[index] = up_ps
    let widths[index + 1] = dn_ps
  end
  let index = index + 1
  setplot const
end

* DEAD ZONE
* Both pulses must be there at 1 ps either way, and their difference must
* follow the offset.
let pulse_min_ps = min(min(widths[0], widths[1]), min(widths[2], widths[3]))
let net_slope = (nets[2] - nets[0])/2
echo "pulse_min_1ps_ps = $&pulse_min_ps"
echo "net_slope_1ps = $&net_slope"
.endc
.end
