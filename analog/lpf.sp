.subckt lpf vctrl preset vmid vdd vss
* ZERO BRANCH
xr1 vctrl zero vss rppd w=1u l=34u b=0                  $ 8.8 kohm, the bias reference resistor must keep this 1 um width
xc1a zero vss cap_cmim w=63.2u l=63.2u
xc1b zero vss cap_cmim w=63.2u l=63.2u
xc1c zero vss cap_cmim w=63.2u l=63.2u
xc1d zero vss cap_cmim w=63.2u l=63.2u
cw_zero zero vss 6f                                      $ wire estimate, 60 um of Metal2 across the C1 array

* POLE CAPACITOR
* C2 is 1.2 pF because the varactors add about 0.3 pF on vctrl.
xc2 vctrl vss cap_cmim w=28.2u l=28.2u

* PRESET SWITCH
xpinv presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xninv presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xntg vctrl preset vmid vss sg13_lv_nmos w=12u l=0.13u ng=6     $ wide, since at ss and -40 C the gates see only vdd/2 of drive
xptg vctrl presetb vmid vdd sg13_lv_pmos w=24u l=0.13u ng=12   $ twice the NMOS for equal drive
.ends lpf
