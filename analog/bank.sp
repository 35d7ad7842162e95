.subckt bank tankp tankn band0 band1 band2 band3 vmid vdd vss
* BIT 0
xctl0 band0 mid0 vmid vdd vss bank_control
xu0 tankp tankn band0 mid0 vss bank_unit

* BIT 1
xctl1 band1 mid1 vmid vdd vss bank_control
xu1a tankp tankn band1 mid1 vss bank_unit
xu1b tankp tankn band1 mid1 vss bank_unit

* BIT 2
xctl2 band2 mid2 vmid vdd vss bank_control
xu2a tankp tankn band2 mid2 vss bank_unit
xu2b tankp tankn band2 mid2 vss bank_unit
xu2c tankp tankn band2 mid2 vss bank_unit
xu2d tankp tankn band2 mid2 vss bank_unit

* BIT 3
xctl3 band3 mid3 vmid vdd vss bank_control
xu3a tankp tankn band3 mid3 vss bank_unit
xu3b tankp tankn band3 mid3 vss bank_unit
xu3c tankp tankn band3 mid3 vss bank_unit
xu3d tankp tankn band3 mid3 vss bank_unit
xu3e tankp tankn band3 mid3 vss bank_unit
xu3f tankp tankn band3 mid3 vss bank_unit
xu3g tankp tankn band3 mid3 vss bank_unit
xu3h tankp tankn band3 mid3 vss bank_unit
.ends bank

* An off switch floats on the tank swing, so its nodes are held at vmid through
* rppd to keep its oxide within rating. An on switch has both nodes pulled to
* vss for full gate drive, and the vmid path is opened so that no static
* current flows into vmid.
.subckt bank_unit tankp tankn band mid vss
xcp tankp sp cap_cmim w=4u l=4u
xcn tankn sn cap_cmim w=4u l=4u
xsw sp band sn vss sg13_lv_nmos w=10u l=0.13u ng=5
xpdp sp band vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdn sn band vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xrp sp mid vss rppd w=0.5u l=24u b=3
xrn sn mid vss rppd w=0.5u l=24u b=3
.ends bank_unit

.subckt bank_control band mid vmid vdd vss
xinvp bandb band vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn bandb band vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpass vmid bandb mid vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bank_control
