output buffer from the tank into the converter clock input
.include ../analog/outbuf.sp
.include lib/adc_clock_load.sp
.param amplitude=0.35
vdd vdd 0 {vdd}
vsupo vdd vddo 0

* TANK AS SOURCE
vtankp tankp 0 sin({vdd} {amplitude} 6.4g 0 0 0)
vtankn tankn 0 sin({vdd} {amplitude} 6.4g 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100
cw_inp inp 0 6f    $ wire estimate, 40 um of Metal3
cw_inn inn 0 6f
vprobep inp pinp 0    $ current into the buffer
vproben inn pinn 0

* BIAS AND ENABLE
ibias vdd ib 50u
ven ensrc 0 {vdd}
ren ensrc en 1k

* BUFFER AND CONVERTER INPUT
xbuf pinp pinn clkp clkn ib en vddo 0 outbuf
xload clkp clkn vdd 0 adc_clock_load

.control
set num_threads=1
option method=trap
tran 3.125p 6n
let vin = v(inp) - v(inn)
let vout = v(clkp) - v(clkn)
meas tran vmax max vout from=3n to=6n
meas tran vmin min vout from=3n to=6n
meas tran pmax max v(clkp) from=3n to=6n
meas tran pmin min v(clkp) from=3n to=6n
meas tran iavg avg i(vsupo) from=3n to=6n
meas tran tin when vin=0 rise=25
meas tran tout when vout=0 rise=1 td=$&tin
let swing_diff_mv = (vmax - vmin)/2*1e3
let swing_single_mv = (pmax - pmin)*1e3
let low_v = pmin
let delay_ps = (tout - tin)*1e12
let power_mw = mean(v(vdd))*(iavg + 50e-6)*1e3
echo "swing_diff_mv = $&swing_diff_mv"
echo "swing_single_mv = $&swing_single_mv"
echo "low_v = $&low_v"
echo "delay_ps = $&delay_ps"
echo "power_mw = $&power_mw"

* TANK LOADING
* The fundamental of the pin current over 16 input periods gives the capacitance and
* conductance that each tank node sees.
let omega = 2*pi*6.4e9
let vcos = v(pinp)*cos(omega*time)
let vsin = v(pinp)*sin(omega*time)
let icos = i(vprobep)*cos(omega*time)
let isin = i(vprobep)*sin(omega*time)
meas tran vre integ vcos from=3n to=5.5n
meas tran vim integ vsin from=3n to=5.5n
meas tran ire integ icos from=3n to=5.5n
meas tran iim integ isin from=3n to=5.5n
let vim = -vim
let iim = -iim
let vsq = vre^2 + vim^2
let load_c_ff = (iim*vre - ire*vim)/vsq/omega*1e15
let load_g_us = (ire*vre + iim*vim)/vsq*1e6
echo "load_c_ff = $&load_c_ff"
echo "load_g_us = $&load_g_us"

* STRESS AT THE LARGEST TANK SWING
alterparam amplitude=0.52
reset
tran 3.125p 6n
let vgs = vector(2)*0
let vgd = vector(2)*0
let vds = vector(2)*0
let vgs[0] = vecmax(abs(v(xbuf.gatep) - v(xbuf.tail)))
let vgd[0] = vecmax(abs(v(xbuf.gatep) - v(clkn)))
let vds[0] = vecmax(abs(v(clkn) - v(xbuf.tail)))
let vgs[1] = vecmax(abs(v(xbuf.gaten) - v(xbuf.tail)))
let vgd[1] = vecmax(abs(v(xbuf.gaten) - v(clkp)))
let vds[1] = vecmax(abs(v(clkp) - v(xbuf.tail)))
let stress_vgs_v = vecmax(vgs)
let stress_vgd_v = vecmax(vgd)
let stress_vds_v = vecmax(vds)
echo "stress_vgs_v = $&stress_vgs_v"
echo "stress_vgd_v = $&stress_vgd_v"
echo "stress_vds_v = $&stress_vds_v"

* DISABLED
alter ven dc=0
op
let off_power_uw = mean(v(vdd))*i(vsupo)*1e6
echo "off_power_uw = $&off_power_uw"
.endc
.end
