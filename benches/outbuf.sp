output buffer from the tank into the converter clock input
.include ../analog/outbuf.sp
.include lib/adc_clock_load.sp
vdd vdd 0 {vdd}
vsupo vdd vddo 0

* TANK AS SOURCE
vtankp tankp 0 sin({vdd} 0.35 6.4g 0 0 0)
vtankn tankn 0 sin({vdd} 0.35 6.4g 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100
cw_inp inp 0 6f    $ wire estimate, 40 um of Metal3
cw_inn inn 0 6f

* BIAS AND ENABLE
ibias vdd ib 50u
ven ensrc 0 {vdd}
ren ensrc en 1k

* BUFFER AND CONVERTER INPUT
xbuf inp inn clkp clkn ib en vddo 0 outbuf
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

* DISABLED
alter ven dc=0
op
let off_power_uw = mean(v(vdd))*i(vsupo)*1e6
echo "off_power_uw = $&off_power_uw"
.endc
.end
