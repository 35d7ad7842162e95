detector driving the pump, overlap of the switch pulses
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/pfd.sp
.include ../analog/cp.sp
.include ../analog/lpf.sp
.include ../analog/bias.sp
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
vref refsrc 0 pulse(0 {vdd} 2n 30p 30p 2.47n 5n)
rref refsrc ref 200
cref ref 0 5f
vfb fbsrc 0 pulse(0 {vdd} {2n + offset} 30p 30p 2.47n 5n)
rfb fbsrc fb 200
cfb fb 0 5f

* DETECTOR, PUMP AND FILTER
x1 ref fb rst high upb dnb off offb vdd 0 pfd
x2 upb dnb off offb vctrl ib high high low vdd 0 cp
x3 vctrl low vmid vdd 0 lpf
cvar vctrl 0 0.3p                                        $ varactors' control side
.ic v(vctrl)={vdd/2} v(x3.zero)={vdd/2}

.control
set num_threads=1
option method=trap
foreach case 1 2 3
  if $case = 1
    set shift = 0
    set name = zero
  end
  if $case = 2
    set shift = 50p
    set name = plus50
  end
  if $case = 3
    set shift = -50p
    set name = minus50
  end
  alterparam offset = $shift
  reset
  tran 10p 35n
  let half = 0.5*v(vdd)[0]

  * SWITCH EDGES IN THE SIXTH CYCLE
  meas tran up_on when v(x2.upgate)=$&half fall=1 td=26.5n
  meas tran up_off when v(x2.upgate)=$&half rise=1 td=26.5n
  meas tran dn_on when v(x2.dngate)=$&half rise=1 td=26.5n
  meas tran dn_off when v(x2.dngate)=$&half fall=1 td=26.5n
  let both_on_ps = (min(up_off, dn_off) - max(up_on, dn_on))*1e12
  let net_ps = (up_off - up_on - dn_off + dn_on)*1e12
  echo "bothon_ps_$name = $&both_on_ps"
  echo "net_ps_$name = $&net_ps"
  destroy all
end
.endc
.end
