TSPC divide-by-2 stages into the next stage and the detector latch
.include ../analog/tspc2.sp
.include ../analog/pfd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param period=625p
vdd vdd 0 {vdd}
vsupt vdd vddt 0

* RESET
vrst rstsrc 0 pulse({vdd} 0 {8*period+50p} 30p 30p 1 2)    $ released just after a clock edge, the slowest case
rrst rstsrc rst 1k
cw_rst rst 0 10f    $ wire estimate, 60 um of Metal2

* PLAIN STAGE
vclk clksrc 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rclk clksrc clk 100
xdut clk q rst vddt 0 tspc2
cw_q q 0 10f    $ wire estimate, 60 um of Metal2
xnext q q2 rst vdd 0 tspc2
xlatch q latch_qb 0 vdd 0 pfd_latch                 $ detector input

* STAGE THAT LEAVES RESET HIGH
vclk_set clksrc_set 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rclk_set clksrc_set clk_set 100
xset clk_set q_set rst vdd 0 tspc2_set
cw_q_set q_set 0 10f
xnext_set q_set q2_set rst vdd 0 tspc2_set
xlatch_set q_set latch_set_qb 0 vdd 0 pfd_latch

* STAGE ARMED BY A CLOCK-HIGH PHASE
* Released 50 ps after a rising edge it is armed at once, and a release 80 ps
* before a falling edge waits for the next high phase, one period more.
vclk_armed clksrc_armed 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rclk_armed clksrc_armed clk_armed 100
xarmed clk_armed q_armed rst vdd 0 tspc2_armed
cw_q_armed q_armed 0 10f
xnext_armed q_armed q2_armed rst vdd 0 tspc2
xlatch_armed q_armed latch_armed_qb 0 vdd 0 pfd_latch
vrst_late rstsrc_late 0 pulse({vdd} 0 {8.5*period-80p} 30p 30p 1 2)
rrst_late rstsrc_late rst_late 1k
cw_rst_late rst_late 0 10f
vclk_late clksrc_late 0 pulse(0 {vdd} 0 30p 30p {period/2-30p} {period})
rclk_late clksrc_late clk_late 100
xlate clk_late q_late rst_late vdd 0 tspc2_armed
cw_q_late q_late 0 10f
xnext_late q_late q2_late rst_late vdd 0 tspc2
xlatch_late q_late latch_late_qb 0 vdd 0 pfd_latch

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

* The set stage's first edge falls, and its later edges must keep the plain
* stage's timing, since fdiv leaves such a stage.
meas tran set_high max v(q_set) from=1n to=5n
meas tran set_tfirst when v(q_set)=$&vth fall=1 td=$&trelease
meas tran set_tperiod trig v(q_set) val=$&vth rise=2 targ v(q_set) val=$&vth rise=8
meas tran set_tqrise when v(q_set)=$&vth rise=1 td=$&tclk2
meas tran set_tqfall when v(q_set)=$&vth fall=1 td=$&tclk
let set_fout_mhz = 6/set_tperiod/1e6
let set_high_v = set_high
let set_release_ps = (set_tfirst - trelease)*1e12
let set_rise_change_ps = (set_tqrise - tclk2 - tqrise + tclk)*1e12
let set_fall_change_ps = (set_tqfall - tclk - tqfall + tclk2)*1e12
echo "set_high_v = $&set_high_v"
echo "set_fout_mhz = $&set_fout_mhz"
echo "set_release_ps = $&set_release_ps"
echo "set_rise_change_ps = $&set_rise_change_ps"
echo "set_fall_change_ps = $&set_fall_change_ps"

meas tran armed_tfirst when v(q_armed)=$&vth rise=1
meas tran armed_tqrise when v(q_armed)=$&vth rise=1 td=$&tclk
meas tran armed_tqfall when v(q_armed)=$&vth fall=1 td=$&tclk2
meas tran late_trelease when v(rst_late)=$&vth fall=1
meas tran late_tfirst when v(q_late)=$&vth rise=1
let armed_release_ps = (armed_tfirst - trelease)*1e12
let armed_rise_change_ps = (armed_tqrise - tqrise)*1e12
let armed_fall_change_ps = (armed_tqfall - tqfall)*1e12
let armed_late_release_ps = (late_tfirst - late_trelease)*1e12
echo "armed_release_ps = $&armed_release_ps"
echo "armed_rise_change_ps = $&armed_rise_change_ps"
echo "armed_fall_change_ps = $&armed_fall_change_ps"
echo "armed_late_release_ps = $&armed_late_release_ps"

* 200 MHZ INPUT
alterparam period=5n
reset
tran 10p 140n
let vth = mean(v(vdd))/2
let tslow = 0
meas tran tslow trig v(q) val=$&vth rise=2 targ v(q) val=$&vth rise=7
meas tran qslowmin min v(q) from=100n to=140n
meas tran qslowmax max v(q) from=100n to=140n
meas tran setslowmin min v(q_set) from=100n to=140n
meas tran setslowmax max v(q_set) from=100n to=140n
meas tran armedslowmin min v(q_armed) from=100n to=140n
meas tran armedslowmax max v(q_armed) from=100n to=140n
let fslow_mhz = 5/tslow/1e6
let qslow_high_v = qslowmax
let qslow_low_v = qslowmin
let set_slow_high_v = setslowmax
let set_slow_low_v = setslowmin
let armed_slow_high_v = armedslowmax
let armed_slow_low_v = armedslowmin
echo "fslow_mhz = $&fslow_mhz"
echo "qslow_high_v = $&qslow_high_v"
echo "qslow_low_v = $&qslow_low_v"
echo "set_slow_high_v = $&set_slow_high_v"
echo "set_slow_low_v = $&set_slow_low_v"
echo "armed_slow_high_v = $&armed_slow_high_v"
echo "armed_slow_low_v = $&armed_slow_low_v"
.endc
.end
