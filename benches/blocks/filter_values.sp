gamlock filter values and preset switch
* Two filters side by side: one alone gives R1, C1 and C2 from its admittance,
* the other carries the oscillator on vctrl, whose extra capacitance is the
* varactors' control side and goes into C2. vmid is the bias block's, from the
* bias operating point.
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid_bias vdd 0 bias
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load
xunused5 ib_cp 0 bias_load

* FILTERS
xfilter alone off vmid_bias vdd 0 lpf
xloaded vctrl off vmid_bias vdd 0 lpf
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vdd 0 vdd 0 vco
xbank tankp tankn 0 0 0 0 vmid_bias vdd 0 bank
xcoil tankp tankn vdd coil
cw_vctrl vctrl 0 20f
voff off 0 0
vfix fix 0 {vmid}
rfix1 fix alone 1g noisy=0            $ dc path only
rfix2 fix vctrl 1g noisy=0
iac1 0 alone dc 0 ac 1
iac2 0 vctrl dc 0 ac 1

* PRESET SWITCHES
* vctrl and the zero node are both held 10 mV above vmid, so R1 carries no
* current and each preset switch is measured alone.
xpreset held pin vmid_src vdd 0 lpf
vpin pin 0 {vdd}
vmid_src vmid_src 0 {vmid}
vheld held 0 {vmid+0.01}
vzero xpreset.zero 0 {vmid+0.01}

.control
set num_threads=1
op
let preset_ohm = 0.01/(-i(vheld))
let preset_zero_ohm = 0.01/(-i(vzero))
echo "preset_ohm = $&preset_ohm"
echo "preset_zero_ohm = $&preset_zero_ohm"
ac lin 1 100meg 100meg
let y_high = 1/v(alone)
let r1_ohm = 1/real(y_high)
let c2_filter = imag(y_high)/(2*pi*100e6)
let c_side = imag(1/v(vctrl) - y_high)/(2*pi*100e6)
let c2_f = c2_filter + c_side
set c2_filter = "$&c2_filter"
echo "r1_ohm = $&r1_ohm"
echo "c2_f = $&c2_f"
echo "varactor_side_f = $&c_side"
ac lin 1 1k 1k
let c_total = imag(1/v(alone))/(2*pi*1e3)
let c1_f = c_total - $c2_filter
echo "c1_f = $&c1_f"
.endc
.end
