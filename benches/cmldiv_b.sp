second CML divider between the first and the converter
.include ../analog/cmldiv_a.sp
.include ../analog/cmldiv_b.sp
.include ../analog/c2s.sp
vdd vdd 0 {vdd}
vsupb vdd vddb 0

* TANK AS SOURCE
vtankp tankp 0 sin({vdd} 0.35 6.4g 0 0 0)
vtankn tankn 0 sin({vdd} 0.35 6.4g 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100
cw_inp inp 0 6f    $ wire estimate, 40 um of Metal3
cw_inn inn 0 6f

* BIAS AND ENABLE
ven ensrc 0 {vdd}
ren ensrc en 1k
ibiasa vdd iba 50u
ibiasb vdd ibb 50u
ibiasc vdd ibc 50u

* CHAIN
xa inp inn midp midn iba vdd vdd 0 cmldiv_a
cw_midp midp 0 4f    $ wire estimate, 25 um of Metal2
cw_midn midn 0 4f
xb midp midn outp outn ibb en vddb 0 cmldiv_b
cw_outp outp 0 4f    $ wire estimate, 25 um of Metal2
cw_outn outn 0 4f
xc outp outn cmos ibc vdd 0 c2s

.control
set num_threads=1
option method=trap
tran 3.125p 20n
let vout = v(outp) - v(outn)
let tperiod = 0
meas tran tperiod trig vout val=0 rise=15 targ vout val=0 rise=25
meas tran iavg avg i(vsupb) from=8n to=20n
meas tran vhigh max vout from=8n to=20n
meas tran vlow min vout from=8n to=20n
let fout_ghz = 10/tperiod/1e9
let power_mw = mean(v(vdd))*(iavg + 50e-6)*1e3
let swing_mv = (vhigh - vlow)/2*1e3
echo "fout_ghz = $&fout_ghz"
echo "power_mw = $&power_mw"
let vmid = v(midp) - v(midn)
meas tran tin when vmid=0 fall=20
meas tran tout when vout=0 cross=1 td=$&tin
let delay_ps = (tout - tin)*1e12
echo "swing_mv = $&swing_mv"
echo "delay_ps = $&delay_ps"

* DISABLED
alter ven dc=0
op
let off_power_uw = mean(v(vdd))*i(vsupb)*1e6
echo "off_power_uw = $&off_power_uw"
.endc
.end
