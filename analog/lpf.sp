.subckt lpf vctrl preset vmid vdd vss
* ZERO BRANCH
xr1 vctrl zero vss rppd w=1u l=34u b=0                  $ 8.8 kohm, the bias reference resistor must keep this 1 um width
xc1a zero vss cap_cmim w=58.3u l=58.3u
xc1b zero vss cap_cmim w=58.3u l=58.3u
xc1c zero vss cap_cmim w=58.3u l=58.3u
xc1d zero vss cap_cmim w=58.3u l=58.3u
cw_zero zero vss 6f                                      $ wire estimate, 60 um of Metal2 across the C1 array

* POLE CAPACITOR
* C1 is 20.4 pF and C2 0.64 pF, with about 0.2 pF of varactor beside C2 on vctrl, which
* centres the loop bandwidth over the lock points with the pump at 214 uA.
xc2 vctrl vss cap_cmim w=20.5u l=20.5u

* PRESET SWITCH
xpinv presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xninv presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xntg vctrl preset vmid vss sg13_lv_nmos w=4u l=0.13u ng=2      $ charges only C2 and the varactors
xptg vctrl presetb vmid vdd sg13_lv_pmos w=8u l=0.13u ng=4     $ twice the NMOS for equal drive
* C1 gets its own switch, so that it charges from vmid without R1 in the path.
xntz zero preset vmid vss sg13_lv_nmos w=8u l=0.13u ng=4       $ settles C1 within 1 us at ss and -40 C, with vdd/2 of drive
xptz zero presetb vmid vdd sg13_lv_pmos w=16u l=0.13u ng=8     $ twice the NMOS for equal drive
.ends lpf
