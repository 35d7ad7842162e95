.subckt bank tankp tankn band0 band1 band2 band3 vmid vdd vss
* The unit switches of a bit sit in parallel on shared nodes, so one device
* with m carries them. Capacitors and bias resistors stay one set per unit.
* Each unit switch is drawn as one 10 um finger, so the extracted bank has one
* device a unit.

* BIT 0
xctl0 band0 mid0 vmid vdd vss bank_control
xu0 tankp tankn sp0 sn0 mid0 vss bank_unit
xsw0 sp0 band0 sn0 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=1    $ one unit switch, 10 um for the Q of an on unit

* BIT 1
xctl1 band1 mid1 vmid vdd vss bank_control
xu1a tankp tankn sp1 sn1 mid1 vss bank_unit
xu1b tankp tankn sp1 sn1 mid1 vss bank_unit
xsw1 sp1 band1 sn1 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=2    $ 2 unit switches

* BIT 2
xctl2 band2 mid2 vmid vdd vss bank_control
xu2a tankp tankn sp2 sn2 mid2 vss bank_unit
xu2b tankp tankn sp2 sn2 mid2 vss bank_unit
xu2c tankp tankn sp2 sn2 mid2 vss bank_unit
xu2d tankp tankn sp2 sn2 mid2 vss bank_unit
xsw2 sp2 band2 sn2 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=4    $ 4 unit switches

* BIT 3
xctl3 band3 mid3 vmid vdd vss bank_control
xu3a tankp tankn sp3 sn3 mid3 vss bank_unit
xu3b tankp tankn sp3 sn3 mid3 vss bank_unit
xu3c tankp tankn sp3 sn3 mid3 vss bank_unit
xu3d tankp tankn sp3 sn3 mid3 vss bank_unit
xu3e tankp tankn sp3 sn3 mid3 vss bank_unit
xu3f tankp tankn sp3 sn3 mid3 vss bank_unit
xu3g tankp tankn sp3 sn3 mid3 vss bank_unit
xu3h tankp tankn sp3 sn3 mid3 vss bank_unit
xsw3 sp3 band3 sn3 vss sg13_lv_nmos w=10u l=0.13u ng=1 m=8    $ 8 unit switches
.ends bank

* An off switch floats on the tank swing, so its nodes are held at vmid through
* rppd to keep its oxide within rating. An on switch has both nodes pulled to
* vss through the same resistors for full gate drive, and the vmid path is
* opened so that no static current flows into vmid.
.subckt bank_unit tankp tankn sp sn mid vss
xcp tankp sp cap_cmim w=4u l=3.5u            $ 21 fF, covers the crossings and keeps three steps of fine range at ss_hot
xcn tankn sn cap_cmim w=4u l=3.5u
xrp sp mid vss rppd w=0.5u l=24u b=3         $ 50 kohm, little loss beside the unit
xrn sn mid vss rppd w=0.5u l=24u b=3
.ends bank_unit

.subckt bank_control band mid vmid vdd vss
xinvp bandb band vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ minimum, static control
xinvn bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpass vmid bandb mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1      $ carries no current, only the vmid level
xpull mid band vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1         $ minimum, the resistors carry no current
.ends bank_control
