static offset of the detector and pump for zero net charge, ideal input edges
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../analog/pfd.sp
.include ../analog/cp.sp
.include ../analog/lpf.sp
.include ../analog/bias.sp
.include lib/bias_load.sp
.param offset=0 vstart=0.6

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
x2 upb dnb off offb pumpout ib high high low vdd 0 cp
vcharge pumpout vctrl 0
x3 vctrl low vmid vdd 0 lpf
cvar vctrl 0 0.3p                                        $ varactors' control side
.ic v(vctrl)={vstart} v(x3.zero)={vstart}

.control
set num_threads=1
option method=trap
op
let level_low = 0.3
let level_mid = 0.5*v(vdd)
let level_high = v(vdd) - 0.3
set level1 = "$&level_low"
set level2 = "$&level_mid"
set level3 = "$&level_high"
destroy all

* OFFSET SWEEP AT EACH CONTROL VOLTAGE
* Net charge per cycle is taken over cycles 4 and 5, after the replica loop has settled.
* Vectors live in each run's own plot, so values carried between runs are kept as variables.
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
  alterparam vstart = $level
  set found = 0
  set charge_prev = 0
  set offset_prev = 0
  foreach offset_ps -30 -20 -10 0 10 20
    alterparam offset = {$offset_ps*1e-12}
    reset
    tran 10p 29n
    meas tran charge integ i(vcharge) from=19n to=29n
    let q_now = charge/2
    if $found = 0
      if $offset_ps > -30
        let product = q_now*$charge_prev
        if product <= 0
          let zero_ps = $offset_prev - $charge_prev*($offset_ps - $offset_prev)/(q_now - $charge_prev)
          set zero_text = "$&zero_ps"
          set found = 1
        end
      end
    end
    set charge_prev = "$&q_now"
    set offset_prev = $offset_ps
    destroy all
  end
  if $found = 1
    echo "static_error_ps_$name = $zero_text"
  end
end
.endc
.end
