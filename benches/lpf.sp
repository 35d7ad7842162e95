loop filter impedance and preset
.include ../analog/lpf.sp

vdd vdd 0 {vdd}
vmidsrc vmidsrc 0 {vdd/2}
rmid vmidsrc vmid 1k
vpre prein 0 pulse(0 {vdd} 20n 50p 50p 1u 2u)
rpre prein preset 200
cpre preset 0 5f
x1 vctrl preset vmid vdd 0 lpf
cvar vctrl 0 0.3p                                        $ varactors' control side
iprobe 0 vctrl dc 0 ac 1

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
tran 50p 600n
let err = abs(v(vctrl) - v(vmid))
meas tran t_settle when err=0.01 fall=last
meas tran vctrl_end find v(vctrl) at=590n
meas tran vmid_end find v(vmid) at=590n
let preset_settle_ns = (t_settle - 20n)*1e9
let preset_error_mv = (vctrl_end - vmid_end)*1e3
echo "preset_settle_ns = $&preset_settle_ns"
echo "preset_error_mv = $&preset_error_mv"
.endc
.end
