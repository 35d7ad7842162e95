.subckt outbuf inp inn outp outn ib en vdd vss
* BIAS AND ENABLE
xdiode ib ib vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xoff ib enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PAIR AND LOADS
xtail tail ib vss vss sg13_lv_nmos w=90u l=0.13u ng=18    $ 90 times the diode, 4.5 mA
xpairp outn inp tail vss sg13_lv_nmos w=20u l=0.13u ng=10
xpairn outp inn tail vss sg13_lv_nmos w=20u l=0.13u ng=10
xloadp vdd outp vss rppd w=4u l=1.3u b=0
xloadn vdd outn vss rppd w=4u l=1.3u b=0
.ends outbuf
