loop filter impedance, preset and switch leakage
.include ../analog/lpf.sp
.include ../analog/bias.sp
.include lib/bias_load.sp

vdd vdd 0 {vdd}

* MID-SUPPLY FROM THE BIAS BLOCK
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xload_vco ib_vco 0 bias_load
xload_div1 ib_div1 0 bias_load
xload_div2 ib_div2 0 bias_load
xload_c2s ib_c2s 0 bias_load
xload_buf ib_buf 0 bias_load
xload_cp ib_cp 0 bias_load

* FILTER
vpre prein 0 pulse(0 {vdd} 20n 50p 50p 10u 20u)
rpre prein preset 200
cpre preset 0 5f
x1 vctrl preset vmid vdd 0 lpf
cvar vctrl 0 0.3p                                        $ varactors' control side
iprobe 0 vctrl dc 0 ac 1
* The preset is off in the ac analysis, so vctrl and the zero node see only the
* off switches' leakage to vmid. rdc gives them an operating point at -40 C as well.
* Beside the 0.6 Mohm of C1 and C2 at 10 kHz it moves no figure by 0.01 %.
rdc vctrl vmid 1g

* OFF-STATE LEAKAGE
* A second filter with its preset held low and vctrl forced by a source gives the
* leakage of the off switches. They draw only leakage from vmid.
vhold hold 0 0.3
x2 hold 0 vmid vdd 0 lpf

.ic v(vctrl)=0.3 v(x1.zero)=0.3

.control
set num_threads=1

* IMPEDANCE
ac dec 200 10k 1g
let zmag = mag(v(vctrl))
let zph = 180/pi*cph(v(vctrl))
meas ac ph_peak max zph from=50k to=200meg
meas ac f_peak max_at zph from=50k to=200meg
meas ac z_at_10k find zmag at=10k
let lead = ph_peak + 90
let ratio = (1 + sin(lead*pi/180))/(1 - sin(lead*pi/180))
let zero_mhz = f_peak/sqrt(ratio)/1e6
let pole_mhz = f_peak*sqrt(ratio)/1e6
let ctotal_pf = 1e12/(2*pi*1e4*z_at_10k)
echo "zero_mhz = $&zero_mhz"
echo "pole_mhz = $&pole_mhz"
echo "phase_lead_deg = $&lead"
echo "ctotal_pf = $&ctotal_pf"

* PRESET
* Settling is judged against the settled vmid, because C1 pulls vmid down by
* about 0.2 V through its 6 kohm source when the switches close.
tran 200p 3u
meas tran vmid_end find v(vmid) at=2.95u
meas tran vctrl_end find v(vctrl) at=2.95u
meas tran vmid_low min v(vmid) from=20n to=3u
let err = abs(v(vctrl) - vmid_end)
meas tran t_settle when err=0.01 fall=last
let preset_settle_ns = (t_settle - 20n)*1e9
let preset_error_mv = (vctrl_end - vmid_end)*1e3
let vmid_dip_mv = (vmid_end - vmid_low)*1e3
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_error_mv = $&preset_error_mv"
echo "vmid_dip_mv = $&vmid_dip_mv"

* SWITCH LEAKAGE AT THE ENDS OF THE CONTROL RANGE
* The first filter's preset is held on here, so that its vctrl sits at vmid.
let vsupply = v(vdd)[0]
alter vpre dc = $&vsupply
op
let leak_low_na = 1e9*i(vhold)
set leak_low = $&leak_low_na
let vhigh = v(vdd) - 0.3
alter vhold dc = $&vhigh
op
let leak_high_na = 1e9*i(vhold)
echo "leak_low_na = $leak_low"
echo "leak_high_na = $&leak_high_na"
.endc
.end
