.subckt pfd ref fb rst up upb dn dnb vdd vss
* PHASE FLOPS
xffup qup qupb ref vdd resetb vdd vss sg13g2_dfrbp_1
xffdn dn dnb fb vdd resetb vdd vss sg13g2_dfrbp_1

* RESET PATH
xand both qup dn vdd vss sg13g2_and2_1
xdelay bothdly both vdd vss sg13g2_buf_1                  $ keeps both switches fully on before reset
xnor resetb bothdly rst vdd vss sg13g2_nor2_1

* OUTPUT DRIVE
* Each pump output switch must close before its dump switch opens, because a source left without a path charges its own node and then empties it into vctrl.
* The inverters give the up side that order, and the down side gets it from Q_N switching ahead of Q.
xinvup up qupb vdd vss sg13g2_inv_1
xinvupb upb qup vdd vss sg13g2_inv_1
cw_up up vss 4f                                          $ wire estimate, 40 um of Metal2 to the pump
cw_upb upb vss 4f                                        $ wire estimate, 40 um of Metal2 to the pump
cw_dn dn vss 4f                                          $ wire estimate, 40 um of Metal2 to the pump
cw_dnb dnb vss 4f                                        $ wire estimate, 40 um of Metal2 to the pump
.ends pfd
