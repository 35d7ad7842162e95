.subckt pll ref_in tankp tankn clk_out_p clk_out_n vctrl fref fdiv div64 clk_logic
+ band0 band1 band2 band3 trim0 trim1 trim2 pump_en pfd_rst preset vco_en div_release vdd vss

* BIAS
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd vss bias
xvarbias vvar1 vvar2 vvar3 vdd vss varbias

* OSCILLATOR
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vco_en vdd vss vco
xbank tankp tankn band0 band1 band2 band3 vmid vdd vss bank
cw_tankp tankp vss 8f                      $ wire estimate, 40 um of Metal5 to the divider and buffer
cw_tankn tankn vss 8f                      $ wire estimate, 40 um of Metal5 to the divider and buffer
cw_vctrl vctrl vss 20f                     $ wire estimate, 200 um from the filter to the varactors

* OUTPUT
xbuf tankp tankn clk_out_p clk_out_n ib_buf vco_en vdd vss outbuf

* DIVIDER
xdiv1 tankp tankn div1p div1n ib_div1 vco_en vdd vss cmldiv_a
xdiv2 div1p div1n div2p div2n ib_div2 vco_en vdd vss cmldiv_b
xc2s div2p div2n div4 ib_c2s vdd vss c2s
cw_div1p div1p vss 4f                      $ wire estimate, 30 um of Metal2 between the CML stages
cw_div1n div1n vss 4f
cw_div2p div2p vss 4f                      $ wire estimate, 30 um of Metal2
cw_div2n div2n vss 4f
cw_div4 div4 vss 5f                        $ wire estimate, 40 um of Metal2
xrelease div_rst div_release vdd vss sg13g2_inv_2
xdiv8 div4 div8 div_rst vdd vss tspc2
xdiv16 div8 div16 div_rst vdd vss tspc2
xdiv32 div16 fdiv div_rst vdd vss tspc2
* The /2 stages for the logic load their clock differently in their two states,
* which moved every other detector edge by 1.4 ps at tt. A buffer gives the
* detector's inputs the same load on every edge.
xbuf_div64 fdiv_logic fdiv vdd vss sg13g2_buf_1
xdiv64 fdiv_logic div64 div_rst vdd vss tspc2
cw_fdiv fdiv vss 15f                       $ wire estimate, 150 um to the detector and div64

* REFERENCE
xrefbuf ref_in fref vdd vss refbuf
xbuf_clk_logic fref_logic fref vdd vss sg13g2_buf_1
xclk_logic fref_logic clk_logic vss vdd vss tspc2
cw_fref fref vss 15f                       $ wire estimate, 150 um to the detector and clk_logic

* DETECTOR AND PUMP
xpfd fref fdiv pfd_rst up upb dn dnb vdd vss pfd
xcp up upb dn dnb vctrl ib_cp pump_en trim0 trim1 trim2 vdd vss cp
xlpf vctrl preset vmid vdd vss lpf
.ends pll
