CML to CMOS converter behind both dividers into the first TSPC stage
.include ../analog/cmldiv_a.sp
.include ../analog/cmldiv_b.sp
.include ../analog/c2s.sp
.include ../analog/tspc2.sp
vdd vdd 0 {vdd}
vsupc vdd vddc 0

* TANK AS SOURCE
vtankp tankp 0 sin({vdd} 0.35 6.4g 0 0 0)
vtankn tankn 0 sin({vdd} 0.35 6.4g 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100
cw_inp inp 0 6f    $ wire estimate, 40 um of Metal3
cw_inn inn 0 6f

* BIAS
ibiasa vdd iba 50u
ibiasb vdd ibb 50u
ibiasc vdd ibc 50u

* CHAIN
xa inp inn midp midn iba vdd vdd 0 cmldiv_a
cw_midp midp 0 4f    $ wire estimate, 25 um of Metal2
cw_midn midn 0 4f
xb midp midn cmlp cmln ibb vdd vdd 0 cmldiv_b
cw_cmlp cmlp 0 4f    $ wire estimate, 25 um of Metal2
cw_cmln cmln 0 4f
xc cmlp cmln cmos ibc vddc 0 c2s
cw_cmos cmos 0 3f    $ wire estimate, 20 um of Metal2
xt cmos div4 0 vdd 0 tspc2

.control
set num_threads=1
option method=trap
tran 3.125p 30n
let vth = mean(v(vdd))/2
meas tran tperiod trig v(cmos) val=$&vth rise=25 targ v(cmos) val=$&vth rise=35
meas tran trise1 when v(cmos)=$&vth rise=30
meas tran trise2 when v(cmos)=$&vth rise=31
meas tran tfall when v(cmos)=$&vth fall=1 td=$&trise1
meas tran vmax max v(cmos) from=14n to=30n
meas tran vmin min v(cmos) from=14n to=30n
meas tran iavg avg i(vsupc) from=14n to=30n
let fout_ghz = 10/tperiod/1e9
let duty_pct = 100*(tfall - trise1)/(trise2 - trise1)
let high_v = vmax
let low_v = vmin
let power_mw = mean(v(vdd))*(iavg + 50e-6)*1e3
echo "fout_ghz = $&fout_ghz"
echo "duty_pct = $&duty_pct"
echo "high_v = $&high_v"
echo "low_v = $&low_v"
echo "power_mw = $&power_mw"

* STAGE DELAYS
let vtank = v(inp) - v(inn)
let vmid = v(midp) - v(midn)
let vcml = v(cmlp) - v(cmln)
meas tran ttank when vtank=0 fall=120
meas tran tmid when vmid=0 cross=1 td=$&ttank
meas tran tcml when vcml=0 cross=1 td=$&tmid
meas tran tcmos when v(cmos)=$&vth cross=1 td=$&tcml
let delay_a_ps = (tmid - ttank)*1e12
let delay_b_ps = (tcml - tmid)*1e12
let delay_ps = (tcmos - tcml)*1e12
let chain_delay_ps = (tcmos - ttank)*1e12
echo "delay_a_ps = $&delay_a_ps"
echo "delay_b_ps = $&delay_b_ps"
echo "delay_ps = $&delay_ps"
echo "chain_delay_ps = $&chain_delay_ps"
.endc
.end
