.subckt pfd ref fb rst up upb dn dnb vdd vss
* PHASE FLOPS
xffup qup qupb ref vdd resetb vdd vss sg13g2_dfrbp_1
xffdn dn dnb fb vdd resetb vdd vss sg13g2_dfrbp_1

* RESET PATH
* One AOI stage forms both the AND of the phase flops and the NOR with rst. The
* flops' own reset-to-output time (0.24 ns typical, 0.5 ns slow) keeps both
* switches fully on, so no delay cell is added.
xreset resetb qup dn rst vdd vss sg13g2_a21oi_1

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
