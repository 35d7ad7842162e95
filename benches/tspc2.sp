TSPC divide-by-2 into the next stage and the detector latch
.include ../analog/tspc2.sp
.include ../analog/pfd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=625p
vdd vdd 0 {vdd}
vsupt vdd vddt 0

* CLOCK AND RESET
vclk clksrc 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rclk clksrc clk 100
vrst rstsrc 0 pulse({vdd} 0 {8*period+50p} 30p 30p 1 2)    $ released just after a clock edge, the slowest case
rrst rstsrc rst 1k
cw_rst rst 0 10f    $ wire estimate, 60 um of Metal2

xdut clk q rst vddt 0 tspc2
cw_q q 0 10f    $ wire estimate, 60 um of Metal2

* LOADS
xnext q q2 rst vdd 0 tspc2
xlatch q latch_qb 0 vdd 0 pfd_latch                 $ detector input

.control
set num_threads=1
option method=trap

* 1.6 GHZ INPUT
tran 1p 16n
let vth = mean(v(vdd))/2
meas tran trelease when v(rst)=$&vth fall=1
meas tran tfirst when v(q)=$&vth rise=1
meas tran tperiod trig v(q) val=$&vth rise=3 targ v(q) val=$&vth rise=9
meas tran tclk when v(clk)=$&vth rise=20
meas tran tqrise when v(q)=$&vth rise=1 td=$&tclk
meas tran tclk2 when v(clk)=$&vth rise=21
meas tran tqfall when v(q)=$&vth fall=1 td=$&tclk2
meas tran iavg avg i(vsupt) from=8n to=16n
let fout_mhz = 6/tperiod/1e6
let release_ps = (tfirst - trelease)*1e12
let delay_rise_ps = (tqrise - tclk)*1e12
let delay_fall_ps = (tqfall - tclk2)*1e12
let power_uw = mean(v(vdd))*iavg*1e6
echo "fout_mhz = $&fout_mhz"
echo "release_ps = $&release_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "power_uw = $&power_uw"

* 200 MHZ INPUT
alterparam period=5n
reset
tran 10p 140n
let vth = mean(v(vdd))/2
let tslow = 0
meas tran tslow trig v(q) val=$&vth rise=2 targ v(q) val=$&vth rise=7
meas tran qslowmin min v(q) from=100n to=140n
meas tran qslowmax max v(q) from=100n to=140n
let fslow_mhz = 5/tslow/1e6
let qslow_high_v = qslowmax
let qslow_low_v = qslowmin
echo "fslow_mhz = $&fslow_mhz"
echo "qslow_high_v = $&qslow_high_v"
echo "qslow_low_v = $&qslow_low_v"
.endc
.end
