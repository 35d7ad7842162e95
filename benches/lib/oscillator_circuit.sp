* The oscillator test circuit: the oscillator, the bank and the coil with the
* loads that they see in the loop. Every deck that measures the oscillator
* includes it, so that every bench measures the same circuit. load_en enables
* the first divider and the output buffer, which vco_en turns off in standby.
* Left on in a standby deck, the idle divider runs free and rings the tank.
.subckt oscillator_circuit tankp tankn vctrl_source band0 band1 band2 band3 en tail_bypass load_en ct vdd_osc ib_out ib_in vdd vss
+ params: coil_l=1.546n

* BIAS
xbias ib_out ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd vss bias
xvarbias vvar1 vvar2 vvar3 vdd vss varbias
xunused2 ib_div2 vss bias_load
xunused3 ib_c2s vss bias_load
xunused4 ib_cp vss bias_load

* OSCILLATOR
xvco tankp tankn vctrl vvar1 vvar2 vvar3 ib_in en tail_bypass vdd_osc vss vco
xbank tankp tankn band0 band1 band2 band3 vmid vdd_osc vss bank
xcoil tankp tankn ct coil l={coil_l}
cw_tankp tankp vss 8f                 $ the top level's tank wire estimate
cw_tankn tankn vss 8f

* FILTER SIDE
* vctrl_source stands for the zero node, held by C1.
rctl vctrl_source vctrl 8.8k noisy=0  $ R1, whose noise the jitter estimate counts
cctl vctrl vss 1.2p                   $ C2; the varactors bring their own
cw_vctrl vctrl vss 20f                $ the top level's vctrl wire estimate

* FIRST DIVIDER
xdiv1 tankp tankn div1p div1n ib_div1 load_en vdd vss cmldiv_a
cw_div1p div1p vss 10f                $ next divider stage, estimate
cw_div1n div1n vss 10f

* OUTPUT BUFFER INTO THE CONVERTER
xbuf tankp tankn clk_out_p clk_out_n ib_buf load_en vdd vss outbuf
xload clk_out_p clk_out_n vdd vss adc_clock_load
.ends oscillator_circuit
