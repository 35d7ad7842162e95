reference buffer into the detector latch and the clk_logic divider
.include ../analog/refbuf.sp
.include ../analog/pfd.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* SUPPLIES
* The buffer has its own source so that its power can be read alone.
vdd vdd 0 {vdd}
vbuf vdd_buf 0 {vdd}

* REFERENCE PIN
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 2.3n 5n)
rref ref_src in 50

* BUFFER AND LOAD
xbuf in out vdd_buf 0 refbuf
xlatch out latch_qb 0 vdd 0 pfd_latch               $ detector input
cload out 0 10f                       $ clk_logic divider input and wire

.control
set num_threads=1
option method=trap
tran 2p 31n 0 2p

* Figures from the fifth and sixth cycles, well after the first edge.
let supply = v(vdd)[0]
let level = supply*(0.5)
set mid_v = $&level
let level = supply*(0.1)
set low_v = $&level
let level = supply*(0.9)
set high_v = $&level
meas tran rise_delay trig v(in) val=$mid_v rise=5 targ v(out) val=$mid_v rise=5
meas tran fall_delay trig v(in) val=$mid_v fall=5 targ v(out) val=$mid_v fall=5
meas tran rise_time trig v(out) val=$low_v rise=5 targ v(out) val=$high_v rise=5
meas tran fall_time trig v(out) val=$high_v fall=5 targ v(out) val=$low_v fall=5
meas tran supply_avg avg i(vbuf) from=21n to=31n
let delay_rise_ps = 1e12*rise_delay
let delay_fall_ps = 1e12*fall_delay
let rise_ps = 1e12*rise_time
let fall_ps = 1e12*fall_time
let power_uw = -1e6*supply_avg*supply
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "power_uw = $&power_uw"
.endc
.end
