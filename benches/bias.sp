bias block into diode loads, with supply steps and start-up
.include ../analog/bias.sp
.include ../analog/vco.sp
.include ../analog/varbias.sp

* SUPPLY
* The ramp applies to the transient only. The operating points take the dc value.
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* BIAS AND RECEIVING DIODES
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
vm_vco ib_vco d_vco 0
vm_div1 ib_div1 d_div1 0
vm_div2 ib_div2 d_div2 0
vm_c2s ib_c2s d_c2s 0
vm_buf ib_buf d_buf 0
vm_cp ib_cp d_cp 0

* The oscillator's own mirror takes ib_vco. Its tank nodes are held at vdd, so
* the tail current is read at the tank.
xvco tank tank vmid vvar1 vvar2 vvar3 d_vco vdd 0 vdd_osc 0 vco
xvarbias vvar1 vvar2 vvar3 vdd_osc 0 varbias
vosc vdd_osc 0 {vdd}
vtail vdd_osc tank 0
htail tail_sense 0 vtail 1            $ tail current as a voltage, for .noise
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k
xd_div1 d_div1 d_div1 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xd_div2 d_div2 d_div2 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xd_c2s d_c2s d_c2s 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xd_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

* The ib_buf diode sits on a level shift, so that a sweep can place ib_buf
* anywhere in the 0.45 to 0.75 V window of the receiving diodes.
xd_buf d_buf d_buf s_buf s_buf sg13_lv_nmos w=2u l=0.5u ng=1
vshift s_buf 0 0

* FILTER RESISTOR
* Kit rppd of the reference resistor's width, 8.8 kohm at typical, read at 0.1 V
vr1 r1 0 0.1
xr1 r1 0 0 rppd w=1u l=34u b=0

.control
set num_threads=1
option method=trap

* CORNER SUPPLY
op
let vdd_v = v(vdd)
let ib_vco_ua = 1e6*i(vm_vco)
let ib_div1_ua = 1e6*i(vm_div1)
let ib_div2_ua = 1e6*i(vm_div2)
let ib_c2s_ua = 1e6*i(vm_c2s)
let ib_buf_ua = 1e6*i(vm_buf)
let ib_cp_ua = 1e6*i(vm_cp)
let vmid_v = v(vmid)
let supply_ua = -1e6*i(vdd)
let power_mw = 1e-3*supply_ua*vdd_v
let r1_kohm = 1e-4/abs(i(vr1))
let icp_r1_v = 4.12*ib_cp_ua*r1_kohm*1e-3
let vdiode_v = v(d_cp)
let tail_ma = 1e3*i(vtail)
echo "vdd_v = $&vdd_v"
echo "ib_vco_ua = $&ib_vco_ua"
echo "ib_div1_ua = $&ib_div1_ua"
echo "ib_div2_ua = $&ib_div2_ua"
echo "ib_c2s_ua = $&ib_c2s_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "ib_cp_ua = $&ib_cp_ua"
echo "vmid_v = $&vmid_v"
echo "supply_ua = $&supply_ua"
echo "power_mw = $&power_mw"
echo "r1_kohm = $&r1_kohm"
echo "icp_r1_v = $&icp_r1_v"
echo "vdiode_v = $&vdiode_v"
echo "tail_ma = $&tail_ma"
set nominal_ua = $&ib_cp_ua

* TAIL NOISE AT 1 MHZ
noise v(tail_sense) vnoise_in dec 1 1Meg 1Meg
setplot noise1
let tail_noise_pa = 1e12*onoise_spectrum
echo "tail_noise_pa = $&tail_noise_pa"

* OUTPUT COMPLIANCE
dc vshift -0.3 0.4 2m
let ib = 1e6*i(vm_buf)
meas dc low_end find ib when v(ib_buf)=0.45
meas dc high_end find ib when v(ib_buf)=0.75
let ib_at045_ua = low_end
let ib_at075_ua = high_end
let compliance_pct = 100*(ib_at045_ua - ib_at075_ua)/$nominal_ua
echo "ib_at045_ua = $&ib_at045_ua"
echo "ib_at075_ua = $&ib_at075_ua"
echo "compliance_pct = $&compliance_pct"

* START-UP
tran 2n 3u 0 5n
let icp = 1e6*i(vm_cp)
meas tran settled find icp at=3u
meas tran crossing when icp=0.99*settled cross=1
let ib_end_ua = settled
let startup_us = 1e6*crossing
echo "ib_end_ua = $&ib_end_ua"
echo "startup_us = $&startup_us"

* SUPPLY EXTREMES
foreach tag 114 126
  let supply = $tag/100
  set supply_v = $&supply
  alterparam vdd = $supply_v
  reset
  op
  let ib_vco_ua = 1e6*i(vm_vco)
  let ib_div1_ua = 1e6*i(vm_div1)
  let ib_div2_ua = 1e6*i(vm_div2)
  let ib_c2s_ua = 1e6*i(vm_c2s)
  let ib_buf_ua = 1e6*i(vm_buf)
  let ib_cp_ua = 1e6*i(vm_cp)
  let vmid_v = v(vmid)
  let supply_ua = -1e6*i(vdd)
  let r1_kohm = 1e-4/abs(i(vr1))
  let icp_r1_v = 4.12*ib_cp_ua*r1_kohm*1e-3
  echo "vdd_v_$tag = $supply_v"
  echo "ib_vco_ua_$tag = $&ib_vco_ua"
  echo "ib_div1_ua_$tag = $&ib_div1_ua"
  echo "ib_div2_ua_$tag = $&ib_div2_ua"
  echo "ib_c2s_ua_$tag = $&ib_c2s_ua"
  echo "ib_buf_ua_$tag = $&ib_buf_ua"
  echo "ib_cp_ua_$tag = $&ib_cp_ua"
  echo "vmid_v_$tag = $&vmid_v"
  echo "supply_ua_$tag = $&supply_ua"
  echo "icp_r1_v_$tag = $&icp_r1_v"
end
.endc
.end
