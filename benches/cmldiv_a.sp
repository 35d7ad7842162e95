first CML divider from the tank into the second
.include ../analog/cmldiv_a.sp
.include ../analog/cmldiv_b.sp
.param fin=6.4g amplitude=0.35
vdd vdd 0 {vdd}
vsupa vdd vdda 0

* TANK AS SOURCE
vtankp tankp 0 sin({vdd} {amplitude} {fin} 0 0 0)
vtankn tankn 0 sin({vdd} {amplitude} {fin} 0 0 180)
rtankp tankp inp 100
rtankn tankn inn 100
cw_inp inp 0 6f    $ wire estimate, 40 um of Metal3
cw_inn inn 0 6f
vprobep inp pinp 0    $ current into the divider
vproben inn pinn 0

* BIAS AND ENABLE
ven ensrc 0 {vdd}
ren ensrc en 1k
ibiasa vdd iba 50u
ibiasb vdd ibb 50u

* CHAIN
xa pinp pinn outp outn iba en vdda 0 cmldiv_a
cw_outp outp 0 4f    $ wire estimate, 25 um of Metal2
cw_outn outn 0 4f
xb outp outn loadp loadn ibb vdd vdd 0 cmldiv_b

.control
set num_threads=1
option method=trap

* NOMINAL INPUT
tran 3.125p 12n
let vout = v(outp) - v(outn)
let tperiod = 0
meas tran tperiod trig vout val=0 rise=20 targ vout val=0 rise=30
meas tran iavg avg i(vsupa) from=4n to=12n
meas tran vhigh max vout from=6n to=12n
let fout_ghz = 10/tperiod/1e9
let power_mw = mean(v(vdd))*(iavg + 50e-6)*1e3
let swing_mv = vhigh*1e3
echo "fout_ghz = $&fout_ghz"
echo "power_mw = $&power_mw"
let vin = v(inp) - v(inn)
meas tran tin when vin=0 fall=30
meas tran tout when vout=0 cross=1 td=$&tin
let delay_ps = (tout - tin)*1e12
echo "swing_mv = $&swing_mv"
echo "delay_ps = $&delay_ps"

* TANK LOADING
* The fundamental of the pin current over 32 input periods gives the capacitance and
* conductance that each tank node sees.
let omega = 2*pi*6.4e9
let vcos = v(pinp)*cos(omega*time)
let vsin = v(pinp)*sin(omega*time)
let icos = i(vprobep)*cos(omega*time)
let isin = i(vprobep)*sin(omega*time)
meas tran vre integ vcos from=4n to=9n
meas tran vim integ vsin from=4n to=9n
meas tran ire integ icos from=4n to=9n
meas tran iim integ isin from=4n to=9n
let vim = -vim
let iim = -iim
let vsq = vre^2 + vim^2
let load_c_ff = (iim*vre - ire*vim)/vsq/omega*1e15
let load_g_us = (ire*vre + iim*vim)/vsq*1e6
echo "load_c_ff = $&load_c_ff"
echo "load_g_us = $&load_g_us"

* STRESS AT THE LARGEST TANK SWING
alterparam amplitude=0.52
reset
tran 3.125p 8n
let vgs = vector(4)*0
let vgd = vector(4)*0
let vds = vector(4)*0
let vgs[0] = vecmax(abs(v(xa.clkp) - v(xa.tailm)))
let vgd[0] = vecmax(abs(v(xa.clkp) - v(xa.trackm)))
let vds[0] = vecmax(abs(v(xa.trackm) - v(xa.tailm)))
let vgs[1] = vecmax(abs(v(xa.clkn) - v(xa.tailm)))
let vgd[1] = vecmax(abs(v(xa.clkn) - v(xa.holdm)))
let vds[1] = vecmax(abs(v(xa.holdm) - v(xa.tailm)))
let vgs[2] = vecmax(abs(v(xa.clkn) - v(xa.tails)))
let vgd[2] = vecmax(abs(v(xa.clkn) - v(xa.tracks)))
let vds[2] = vecmax(abs(v(xa.tracks) - v(xa.tails)))
let vgs[3] = vecmax(abs(v(xa.clkp) - v(xa.tails)))
let vgd[3] = vecmax(abs(v(xa.clkp) - v(xa.holds)))
let vds[3] = vecmax(abs(v(xa.holds) - v(xa.tails)))
let stress_vgs_v = vecmax(vgs)
let stress_vgd_v = vecmax(vgd)
let stress_vds_v = vecmax(vds)
echo "stress_vgs_v = $&stress_vgs_v"
echo "stress_vgd_v = $&stress_vgd_v"
echo "stress_vds_v = $&stress_vds_v"

* DIVIDING RANGE AT THE SMALLEST TANK SWING
* The range is the unbroken run of exact halving around 6.4 GHz.
alterparam amplitude=0.3
set fmin = 0
set fmax = 0
set broken = 0
foreach f 4.9e9 5.4e9 5.9e9 6.4e9 6.9e9 7.5e9 8.5e9 10e9 12e9
  alterparam fin = $f
  reset
  let tstep = 1/(50*$f)
  let tstop = 80/$f
  tran $&tstep $&tstop
  let vout = v(outp) - v(outn)
  let tfrom = 40/$f
  let above = pos(vout)
  let last = length(above) - 1
  let window = pos(time - tfrom)
  let flips = abs(above[1,last] - above[0,last - 1])*window[1,last]
  let crossings = mean(flips)*length(flips)
  let ratio = 0
  if crossings > 26
    let tperiod = 0
    meas tran tperiod trig vout val=0 rise=2 td=$&tfrom targ vout val=0 rise=12 td=$&tfrom
    let ratio = $f*tperiod/10
  end
  echo "input $f Hz, division ratio $&ratio"
  if abs(ratio - 2) < 0.01
    if $broken = 0
      if $fmin = 0
        set fmin = $f
      end
      set fmax = $f
    end
  else
    if $f < 6.4e9
      set fmin = 0
      set fmax = 0
    else
      set broken = 1
    end
  end
end
let fmin_ghz = $fmin/1e9
let fmax_ghz = $fmax/1e9
echo "fmin_ghz = $&fmin_ghz"
echo "fmax_ghz = $&fmax_ghz"

* DISABLED
alter ven dc=0
op
let off_power_uw = mean(v(vdd))*i(vsupa)*1e6
echo "off_power_uw = $&off_power_uw"
.endc
.end
