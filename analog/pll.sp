.subckt pll ref_in tankp tankn clk_out_p clk_out_n vctrl fref fdiv div64 clk_logic
+ band0 band1 band2 band3 trim0 trim1 trim2 pump_en pfd_rst preset vco_en tail_bypass div_release vdd vss

* LOGIC OUTPUT BUFFERS
* The logic's outputs reach the analog blocks only through these kit cells, so
* its own flops never see the bank's switch gates or a long control wire.
xbuf_band0 band0_drv band0 vdd vss sg13g2_buf_1         $ bank bit 0, 1 unit switch, 21 fF of gates when on, 20 fF of wire
xbuf_band1 band1_drv band1 vdd vss sg13g2_buf_2         $ bank bit 1, 2 unit switches, 43 fF and 20 fF of wire
xbuf_band2 band2_drv band2 vdd vss sg13g2_buf_4         $ bank bit 2, 4 unit switches, 85 fF and 20 fF of wire
xbuf_band3 band3_drv band3 vdd vss sg13g2_buf_8         $ bank bit 3, 8 unit switches, 171 fF and 20 fF of wire
xbuf_trim0 trim0_drv trim0 vdd vss sg13g2_buf_1         $ pump trim inverter and pass gate
xbuf_trim1 trim1_drv trim1 vdd vss sg13g2_buf_1         $ pump trim inverter and pass gate
xbuf_trim2 trim2_drv trim2 vdd vss sg13g2_buf_1         $ pump trim inverter and pass gate
xbuf_pump_en pump_en_drv pump_en vdd vss sg13g2_buf_1   $ pump enable, one nand2 input of the detector
xbuf_pfd_rst pfd_rst_b pfd_rst vdd vss sg13g2_inv_1      $ reset input of the detector's retiming flip-flop
xbuf_preset preset_drv preset vdd vss sg13g2_buf_1      $ preset switch and its inverter
xbuf_vco_en vco_en_drv vco_en vdd vss sg13g2_buf_2      $ enable inverters of oscillator, dividers and output buffer, 30 fF of wire
xbuf_tail_bypass tail_bypass_drv tail_bypass vdd vss sg13g2_buf_1  $ oscillator's tail bypass switch, 24 fF of gate and 20 fF of wire
cw_band0 band0_drv vss 20f                 $ wire estimate, 200 um from the logic to the bank
cw_band1 band1_drv vss 20f
cw_band2 band2_drv vss 20f
cw_band3 band3_drv vss 20f
cw_vco_en vco_en_drv vss 30f               $ wire estimate, 300 um along the oscillator, dividers and buffer
cw_tail_bypass tail_bypass_drv vss 20f     $ wire estimate, 200 um from the logic to the oscillator

* BIAS
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd vss bias
xvarbias vvar1 vvar2 vvar3 vdd vss varbias

* OSCILLATOR
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_vco vco_en_drv tail_bypass_drv vdd vss vco
xbank tankp tankn band0_drv band1_drv band2_drv band3_drv vmid vdd vss bank
cw_tankp tankp vss 8f                      $ wire estimate, 40 um of Metal5 to the divider and buffer
cw_tankn tankn vss 8f                      $ wire estimate, 40 um of Metal5 to the divider and buffer
cw_vctrl vctrl vss 20f                     $ wire estimate, 200 um from the filter to the varactors

* OUTPUT
xbuf tankp tankn clk_out_p clk_out_n ib_buf vco_en_drv vdd vss outbuf

* DIVIDER
xdiv1 tankp tankn div1p div1n ib_div1 vco_en_drv vdd vss cmldiv_a
xdiv2 div1p div1n div2p div2n ib_div2 vco_en_drv vdd vss cmldiv_b
xc2s div2p div2n div4 ib_c2s vdd vss c2s
cw_div1p div1p vss 4f                      $ wire estimate, 30 um of Metal2 between the CML stages
cw_div1n div1n vss 4f
cw_div2p div2p vss 4f                      $ wire estimate, 30 um of Metal2
cw_div2n div2n vss 4f
cw_div4 div4 vss 5f                        $ wire estimate, 40 um of Metal2
xdiv8 div4 div8 div8_rst vdd vss tspc2_armed
xdiv16 div8 div16 div_rst vdd vss tspc2_set
xdiv32 div16 fdiv div_rst vdd vss tspc2_set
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

* RELEASE RETIMING
* The logic's pfd_rst and div_release take effect at once when they assert
* and at the next rising reference edge when they release. The detector, left
* while that edge is high, first compares the edge after it. The dividers start
* with div8 low and div16 and fdiv high, so their first fdiv edge comes on the
* seventh 1.6 GHz edge that div8 counts, about one reference period later.
xretime_pfd pfd_run pfd_reset fref_logic vdd pfd_rst_b vdd vss sg13g2_dfrbp_1
xretime_div div_run div_hold ref_in vdd div_release vdd vss sg13g2_dfrbp_1    $ on the pin, ahead of refbuf, since its delay spreads the first feedback edge
xrelease div_rst div_run vdd vss sg13g2_inv_2          $ div16, fdiv and div64 resets, whose first clock edges come 0.6 ns or more after release
xdelay_r div_hold div8_rst vss rhigh w=0.5u l=7.5u       $ 61 to 67 ps with xdelay_c over the corners, since rhigh falls with heat;
xdelay_c div8_rst vss vss vss sg13_lv_nmos w=1u l=0.5u   $ it centres the first feedback edge, where gate delay would spread it

* DETECTOR AND PUMP
xpfd fref fdiv pfd_reset pump_en_drv upb dnb turnoff turnoffb vdd vss pfd
xcp upb dnb turnoff turnoffb vctrl ib_cp trim0_drv trim1_drv trim2_drv vdd vss cp
xlpf vctrl preset_drv vmid vdd vss lpf
.ends pll
