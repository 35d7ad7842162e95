.subckt vco tankp tankn vctrl vvar1 vvar2 vvar3 ib en tail_bypass vdd vss
* ENABLE
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1           $ minimum, drives one small gate
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpass ib en gate vss sg13_lv_nmos w=8u l=0.13u ng=4              $ wide, so the filter charges within the restart
xoff gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1              $ holds the tail off, no speed needed

* TAIL MIRROR
* Ratio 10 on a 200 uA reference. Long channels keep the flicker noise of the
* tail and its mirror low, since pushing turns it into close-in phase noise.
xdiode ib ib vss vss sg13_lv_nmos w=4u l=1u ng=2 m=4               $ 200 uA at the tail's current density
xfilt gate gatef vss rppd w=0.5u l=48u b=11                         $ 300 kohm
xcfilt gatef vss cap_cmim w=80u l=80u                                $ 9.6 pF, pole near 45 kHz with the tail gate
xtail tail gatef vss vss sg13_lv_nmos w=4u l=1u ng=2 m=40          $ 2.0 mA from the tank sweep
cw_tail tail vss 10f                                                $ wire estimate, 60 um of Metal3

* RESTART BYPASS
* The filter's 3.5 us time constant would hold the tail low for microseconds
* after en, so tail_bypass from the logic shorts the resistor through standby
* and the restart. In standby the switch and xoff empty the filter, so a
* standby of any length ends with the same restart.
xbypass gate tail_bypass gatef vss sg13_lv_nmos w=16u l=0.13u ng=8  $ wide for the same reason as the pass device

* CROSS-COUPLED PAIR
xpairp tankp tankn tail vss sg13_lv_nmos w=40u l=0.13u ng=20       $ gm well above 2/Rp in band 15 at ss_hot
xpairn tankn tankp tail vss sg13_lv_nmos w=40u l=0.13u ng=20

* FIXED TANK CAPACITANCE
xpad tankp tankn cap_cmim w=10.07u l=10.07u                         $ 152 fF, centres the bands on 6.4 GHz with the drawn bank

* VARACTORS
* Gates AC-coupled to the tank and biased from varbias, source and drain on
* vctrl, so the frequency rises with vctrl. Each group turns over about 0.4 V
* below its tap (vdd/2, 0.7 vdd and vdd). The group sizes of 3, 4 and 9 devices
* a side hold the sum of the turnovers, and so the local gain, nearly flat from
* 0.3 V to vdd - 0.3 V. The top group is the largest because its tap can't go
* above vdd. Its coupling capacitor is half the others' share, so that its gate
* swings less and keeps |Vgs| within 1.32 V at vctrl = 0.3 V and ff_cold.
xcc1p tankp g1p cap_cmim w=10u l=10u                                $ 150 fF, 50 fF for each varactor
xcc1n tankn g1n cap_cmim w=10u l=10u
xrb1p g1p vvar1 vss rppd w=0.5u l=19u b=1                           $ 20 kohm, 2 % of the tank loss
xrb1n g1n vvar1 vss rppd w=0.5u l=19u b=1
xvar1p vctrl g1p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=3 rfmode=1    $ small devices in parallel against the rf gate resistance
xvar1n vctrl g1n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=3 rfmode=1

xcc2p tankp g2p cap_cmim w=11.6u l=11.6u                            $ 200 fF
xcc2n tankn g2n cap_cmim w=11.6u l=11.6u
xrb2p g2p vvar2 vss rppd w=0.5u l=19u b=1
xrb2n g2n vvar2 vss rppd w=0.5u l=19u b=1
xvar2p vctrl g2p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=4 rfmode=1
xvar2n vctrl g2n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=4 rfmode=1

xcc3p tankp g3p cap_cmim w=12.1u l=12.1u                            $ 220 fF, only 24 fF for each varactor
xcc3n tankn g3n cap_cmim w=12.1u l=12.1u
xrb3p g3p vvar3 vss rppd w=0.5u l=19u b=1
xrb3n g3n vvar3 vss rppd w=0.5u l=19u b=1
xvar3p vctrl g3p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=9 rfmode=1
xvar3n vctrl g3n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=9 rfmode=1
.ends vco
