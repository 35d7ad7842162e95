gamlock oscillator at band 8, mid control, with its real loads
.include ../analog/vco.sp
.include ../analog/bank.sp
.include ../analog/varbias.sp
.include ../analog/bias.sp
.include ../analog/cmldiv_a.sp
.include ../analog/outbuf.sp
.include lib/coil.sp
.include lib/adc_clock_load.sp
.include lib/bias_load.sp

* SUPPLIES
vdd vdd 0 {vdd}
vtank vdd ct 0
vosc vdd vdd_osc 0
vib ib_bias ib_vco 0

* BIAS
xbias ib_bias ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_cp 0 bias_load
xvarbias vvar1 vvar2 vvar3 vdd 0 varbias

* OSCILLATOR
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vdd 0 vdd_osc 0 vco
xbank tankp tankn band0 band1 band2 band3 vmid vdd_osc 0 bank
xcoil tankp tankn ct coil
cw_tankp tankp 0 8f                   $ wire estimate, 40 um of Metal5 to the divider and buffer
cw_tankn tankn 0 8f
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 {vdd}
vctl vctrl_source 0 {vdd/2}
rctl vctrl_source vctrl 8.8k          $ filter resistor as the source impedance
cctl vctrl 0 1.5p

* LOADS
xdiv1 tankp tankn div1p div1n ib_div1 vdd vdd 0 cmldiv_a
cw_div1p div1p 0 10f                  $ next divider stage, estimate
cw_div1n div1n 0 10f
xbuf tankp tankn clk_out_p clk_out_n ib_buf vdd vdd 0 outbuf
xload clk_out_p clk_out_n vdd 0 adc_clock_load

ikick tankn tankp pulse(0 0.5m 0.1n 20p 20p 60p 1)    $ start-up kick
.options method=trap
.control
set num_threads=1
tran 3.1p 14n 0 3.1p
let vdiff = v(tankp)-v(tankn)
meas tran period trig vdiff val=0 rise=20 targ vdiff val=0 rise=60
meas tran vmax max vdiff from=12n to=14n
meas tran vmin min vdiff from=12n to=14n
meas tran itank avg i(vtank) from=6n to=14n
meas tran iosc avg i(vosc) from=6n to=14n
meas tran ibias avg i(vib) from=6n to=14n
let f_ghz = 40/period/1e9
let amp_v = (vmax-vmin)/2
let power_mw = (itank+iosc+ibias)*v(vdd)[0]*1000
echo "f_ghz = $&f_ghz"
echo "amp_v = $&amp_v"
echo "power_mw = $&power_mw"
.endc
.end
