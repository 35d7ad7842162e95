.subckt c2s inp inn out ib vdd vss
* BIAS
xdiode ib ib vss vss sg13_lv_nmos w=1.25u l=0.26u ng=1
xtail tail ib vss vss sg13_lv_nmos w=12.5u l=0.26u ng=2    $ 10 times the diode, 0.5 mA

* INPUT PAIR AND MIRROR LOAD
xinp1 mirror inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xinp2 amp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xmir1 mirror mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmir2 amp mirror vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* OUTPUT INVERTERS
* The mirror load swings further down than up, so the first inverter is AC-coupled and
* self-biased at its own threshold, which cuts at the mean and keeps the duty near 50%.
xcouple amp center cap_cmim w=8u l=8u
xself mid center vss rppd w=0.5u l=60u b=0
xinv1p mid center vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xinv1n mid center vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinv2p out mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinv2n out mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends c2s
