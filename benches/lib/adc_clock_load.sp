.subckt adc_clock_load inp inn vdd vss
* TAIL
itail vdd bias 200u
xdiode bias bias vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1
xtail tail bias vss vss sg13_lv_nmos w=32u l=0.13u ng=8    $ 2 mA

* SAMPLER CLOCK PAIR
xpairp drainn inp tail vss sg13_lv_nmos w=32u l=0.13u ng=8
xpairn drainp inn tail vss sg13_lv_nmos w=32u l=0.13u ng=8
xloadp vdd drainp vss rppd w=2u l=1.4u b=0
xloadn vdd drainn vss rppd w=2u l=1.4u b=0

* CLOCK ROUTING
cw_inp inp vss 50f    $ wire estimate, clock route to the converter
cw_inn inn vss 50f
.ends adc_clock_load
