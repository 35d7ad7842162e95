gamlock capacitor bank alone, differential admittance at 6.4 GHz for every band code
.include ../analog/bank.sp

* SUPPLY
vdd vdd 0 {vdd}

* TANK
* The coil's centre tap holds both tank nodes at vdd. The drive is balanced
* about that level, 1 V differential, so the bank sees no common-mode signal.
vct ct 0 {vdd}
vtankp tankp ct dc 0 ac 0.5
vtankn tankn ct dc 0 ac 0.5 180

* MID-SUPPLY
* As the bias block gives it: vdd/2 through 6 kohm with 6 pF of decoupling.
vmid_source mid_source 0 {vdd/2}
rmid mid_source vmid 6k
cmid vmid 0 6p

* BAND CODE
vb0 band0 0 0
vb1 band1 0 0
vb2 band2 0 0
vb3 band3 0 0

xbank tankp tankn band0 band1 band2 band3 vmid vdd 0 bank

.control
set num_threads=1
let supply = @vdd[dc]
let ran = 0
echo "# code C_F G_S, differential at 6.4 GHz" > bank_codes.txt

* Every plot is destroyed before the next run, so a failed run leaves no
* admittance of the code before it behind to be written under this code.
* echo keeps six significant digits, which puts a floor of about 2e-4 LSB
* under the DNL.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = supply * ($code % 2)
  let level1 = supply * (floor($code / 2) % 2)
  let level2 = supply * (floor($code / 4) % 2)
  let level3 = supply * (floor($code / 8) % 2)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  destroy all
  ac lin 1 6.4g 6.4g
  let admittance = (i(vtankn) - i(vtankp)) / 2 / (v(tankp) - v(tankn))
  let cap = imag(admittance) / (2 * pi * real(frequency))
  let conductance = real(admittance)
  echo "$code $&cap $&conductance" >> bank_codes.txt
  let ran = ran + (cap gt 0) * (conductance gt 0)
end

* A line starting with Error voids the run, under signoff and in benches/run.sh.
if ran lt 16
  echo "Error: only $&ran of the 16 band codes gave a positive capacitance and conductance"
end
.endc
.end
