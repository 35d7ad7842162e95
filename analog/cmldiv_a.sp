.subckt cmldiv_a inp inn outp outn ib en vdd vss
* BIAS AND ENABLE
xshift ib bias vss rppd w=0.5u l=12u b=0    $ lifts ib about 0.3 V above the diode for the clock bias
xdiode bias bias vss vss sg13_lv_nmos w=1.25u l=0.26u ng=1
xinvp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xinvn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xoff bias enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* CLOCK COUPLING
* The tank swings about vdd by up to 0.52 V, which on a DC-coupled gate puts 1.5 V across
* the clock devices. The clock is AC-coupled and biased from the ib node instead.
xcoup inp clkp cap_cmim w=9u l=9u                 $ 122 fF
xcoun inn clkn cap_cmim w=9u l=9u
xbiasp ib clkp vss rppd w=0.5u l=100u b=0         $ 52 kohm, kept high because it loads the tank
xbiasn ib clkn vss rppd w=0.5u l=100u b=0

* MASTER LATCH
xtailm tailm bias vss vss sg13_lv_nmos w=36u l=0.26u ng=6    $ 29 times the diode, 1.2 mA
xclkm1 trackm clkp tailm vss sg13_lv_nmos w=8u l=0.13u ng=4
xclkm2 holdm clkn tailm vss sg13_lv_nmos w=8u l=0.13u ng=4
xtrkm1 mn outn trackm vss sg13_lv_nmos w=24u l=0.13u ng=8    $ wide, so the tail node sits high enough to cut off the low clock side
xtrkm2 mp outp trackm vss sg13_lv_nmos w=24u l=0.13u ng=8
xlatm1 mp mn holdm vss sg13_lv_nmos w=24u l=0.13u ng=8
xlatm2 mn mp holdm vss sg13_lv_nmos w=24u l=0.13u ng=8
xloadm1 vdd mp vss rppd w=2u l=2.65u b=0
xloadm2 vdd mn vss rppd w=2u l=2.65u b=0

* SLAVE LATCH
xtails tails bias vss vss sg13_lv_nmos w=36u l=0.26u ng=6
xclks1 tracks clkn tails vss sg13_lv_nmos w=8u l=0.13u ng=4
xclks2 holds clkp tails vss sg13_lv_nmos w=8u l=0.13u ng=4
xtrks1 outn mp tracks vss sg13_lv_nmos w=24u l=0.13u ng=8
xtrks2 outp mn tracks vss sg13_lv_nmos w=24u l=0.13u ng=8
xlats1 outp outn holds vss sg13_lv_nmos w=24u l=0.13u ng=8
xlats2 outn outp holds vss sg13_lv_nmos w=24u l=0.13u ng=8
* The noiseless simulator keeps a matched divider at outp = outn forever, so one slave
* load is made 2% longer to start the toggle, which is within random mismatch.
xloads1 vdd outp vss rppd w=2u l=2.7u b=0
xloads2 vdd outn vss rppd w=2u l=2.65u b=0
.ends cmldiv_a
