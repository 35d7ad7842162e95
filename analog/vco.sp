.subckt vco tankp tankn vctrl vvar1 vvar2 vvar3 ib en vdd vss
* ENABLE
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpass ib en gate vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff gate enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* TAIL MIRROR
xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* The filter keeps the mirror's noise off the tail above 3 MHz. Its 50 ns time
* constant lets the tail current settle well inside the 0.3 us restart.
xfilt gate gatef vss rppd w=0.5u l=24u b=1                 $ 25 kohm
xcfilt gatef vss cap_cmim w=36u l=36u                       $ 1.9 pF
xtail tail gatef vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=40    $ 2.0 mA, from the tank sweep
cw_tail tail vss 10f                                          $ wire estimate, 60 um of Metal3

* CROSS-COUPLED PAIR
xpairp tankp tankn tail vss sg13_lv_nmos w=40u l=0.13u ng=20
xpairn tankn tankp tail vss sg13_lv_nmos w=40u l=0.13u ng=20

* FIXED TANK CAPACITANCE
xpad tankp tankn cap_cmim w=9.9u l=9.9u                     $ 147 fF, tank total 0.40 pF from the sweep

* VARACTORS
* The gates are AC-coupled to the tank and biased at vvar1..3, while source and
* drain sit on vctrl. Raising vctrl lowers the gate overdrive and the capacitance,
* so the frequency rises with vctrl. The three groups turn over at staggered
* vctrl to spread the gain over the control range.
xcc1p tankp g1p cap_cmim w=13u l=13u
xcc1n tankn g1n cap_cmim w=13u l=13u
xrb1p g1p vvar1 vss rppd w=0.5u l=19u b=1                    $ 20 kohm
xrb1n g1n vvar1 vss rppd w=0.5u l=19u b=1
xvar1p vctrl g1p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=5 rfmode=1
xvar1n vctrl g1n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=5 rfmode=1

xcc2p tankp g2p cap_cmim w=13u l=13u
xcc2n tankn g2n cap_cmim w=13u l=13u
xrb2p g2p vvar2 vss rppd w=0.5u l=19u b=1
xrb2n g2n vvar2 vss rppd w=0.5u l=19u b=1
xvar2p vctrl g2p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=5 rfmode=1
xvar2n vctrl g2n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=5 rfmode=1

xcc3p tankp g3p cap_cmim w=13u l=13u
xcc3n tankn g3n cap_cmim w=13u l=13u
xrb3p g3p vvar3 vss rppd w=0.5u l=19u b=1
xrb3n g3n vvar3 vss rppd w=0.5u l=19u b=1
xvar3p vctrl g3p vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=5 rfmode=1
xvar3n vctrl g3n vctrl vss sg13_lv_nmos w=2u l=0.25u ng=2 m=5 rfmode=1
.ends vco
