.subckt bias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd vss
* REFERENCE DIVIDER
* Ten equal rppd units of 11.9 kohm. vref is taken at half of vdd and the
* start-up gate vsu one unit lower.
xdiv1 vdd d1 vss rppd w=1u l=46u b=0                      $ 10 uA through the divider
xdiv2 d1 d2 vss rppd w=1u l=46u b=0
xdiv3 d2 d3 vss rppd w=1u l=46u b=0
xdiv4 d3 d4 vss rppd w=1u l=46u b=0
xdiv5 d4 vref vss rppd w=1u l=46u b=0
xdiv6 vref vsu vss rppd w=1u l=46u b=0
xdiv7 vsu d7 vss rppd w=1u l=46u b=0
xdiv8 d7 d8 vss rppd w=1u l=46u b=0
xdiv9 d8 d9 vss rppd w=1u l=46u b=0
xdiv10 d9 vss vss rppd w=1u l=46u b=0

* REFERENCE RESISTOR
* Same type and width as the filter's R1 (rppd, w = 1 um), so that Icp*R1 is a
* resistor ratio times vdd. Change both widths together.
xmref sense pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4       $ 50 uA, long for matching to the outputs
xrref sense vss vss rppd w=1u l=46.5u b=0                 $ 12 kohm, 50 uA at vdd/2

* AMPLIFIER
xmtailfeed nb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=1      $ 10 uA
xmnb nb nb vss vss sg13_lv_nmos w=4u l=1u ng=1            $ 10 uA diode for the amplifier tail
xmtail tail nb vss vss sg13_lv_nmos w=4u l=1u ng=1
xmin1 load sense tail vss sg13_lv_nmos w=8u l=1u ng=2     $ long against offset
xmin2 pg vref tail vss sg13_lv_nmos w=8u l=1u ng=2
xmload1 load load vdd vdd sg13_lv_pmos w=4u l=2u ng=1      $ density of the mirrors, no systematic offset
xmload2 pg load vdd vdd sg13_lv_pmos w=4u l=2u ng=1

* START-UP
* The device pulls pg low only while sense is below vsu, before the loop has
* current. In operation sense equals vref, which holds it at Vgs = -vdd/10.
xmsu pg vsu sense vss sg13_lv_nmos w=4u l=0.5u ng=1       $ strong enough to pull pg from vdd

* OUTPUT MIRRORS
xmvco ib_vco pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4 m=4    $ 200 uA, for a tail mirror ratio of 10
xmdiv1 ib_div1 pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4    $ 50 uA, same as the reference device
xmdiv2 ib_div2 pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmc2s ib_c2s pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmbuf ib_buf pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmcp ib_cp pg vdd vdd sg13_lv_pmos w=40u l=2u ng=4
cw_vco ib_vco vss 15f                 $ wire estimate, 150 um of Metal3
cw_div1 ib_div1 vss 15f               $ wire estimate, 150 um of Metal3
cw_div2 ib_div2 vss 15f               $ wire estimate, 150 um of Metal3
cw_c2s ib_c2s vss 20f                 $ wire estimate, 200 um of Metal3
cw_buf ib_buf vss 20f                 $ wire estimate, 200 um of Metal3
cw_cp ib_cp vss 25f                   $ wire estimate, 250 um of Metal3

* MID-SUPPLY
* Source resistance 6 kohm. The decoupling is split between vdd and vss so that
* vmid stays at vdd/2 at high frequency too.
xmid1 vdd vmid vss rppd w=1u l=46u b=0
xmid2 vmid vss vss rppd w=1u l=46u b=0
xcmid1 vdd vmid cap_cmim w=45u l=45u                      $ 3 pF, half of the vmid decoupling
xcmid2 vmid vss cap_cmim w=45u l=45u
cw_vmid vmid vss 30f                  $ wire estimate, 300 um of Metal3 to the filter and bank
.ends bias
