.subckt outbuf inp inn outp outn ib en vdd vss
* BIAS AND ENABLE
xshift ib bias vss rppd w=0.5u l=12u b=0    $ lifts ib about 0.3 V above the diode for the input bias
xdiode bias bias vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xoff bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* INPUT COUPLING
* The input is AC-coupled and biased from the ib node, because a gate on the tank sees
* up to 1.35 V to the tail node at the largest swing.
xcoup inp gatep cap_cmim w=11u l=11u              $ 182 fF
xcoun inn gaten cap_cmim w=11u l=11u
xbiasp ib gatep vss rppd w=0.5u l=100u b=0        $ 52 kohm, kept high because it loads the tank
xbiasn ib gaten vss rppd w=0.5u l=100u b=0

* PAIR AND LOADS
xtail tail bias vss vss sg13_lv_nmos w=100u l=0.13u ng=20    $ 100 times the diode, 4.8 mA
xpairp outn gatep tail vss sg13_lv_nmos w=20u l=0.13u ng=10
xpairn outp gaten tail vss sg13_lv_nmos w=20u l=0.13u ng=10
xloadp vdd outp vss rppd w=4u l=1.45u b=0
xloadn vdd outn vss rppd w=4u l=1.45u b=0
.ends outbuf
