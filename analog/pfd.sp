.subckt pfd ref fb rst en upb dnb turnoff turnoffb vdd vss
* PHASE LATCHES
xup ref upb clear vdd vss pfd_latch
xdn fb dnb clear vdd vss pfd_latch

* RESET
* Both latches set, or rst, raise the common turn-off node. It turns both
* pump switches off through one driver stage each, and the latches are
* cleared only after that, so their own reset time stays out of the pulse widths.
xrstinv rstb rst vdd vss sg13g2_inv_1                       $ static
xoap1 pa upb vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1
xoap2 setboth dnb pa vdd sg13_lv_pmos w=4u l=0.2u ng=1
xoap3 setboth rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xoan1 setboth rstb na vss sg13_lv_nmos w=4u l=0.13u ng=1
xoan2 na upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xoan3 na dnb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* TURN-OFF BUFFER
* The stages also set the time both switches are on, long enough for both
* gates to reach the rail at ss_hot. turnoff also carries the pump enable, so
* the drivers need only two inputs, while the latches are cleared from their
* own inverter, which follows turnoff and so never opens a switch first.
xbn1 turnoffb setboth vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xbp1 turnoffb setboth vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xbna turnoff turnoffb nb vss sg13_lv_nmos w=12u l=0.13u ng=2   $ three drivers, 110 fF
xbnb nb en vss vss sg13_lv_nmos w=12u l=0.13u ng=2
xbpa turnoff turnoffb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xbpb turnoff en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xcn clear turnoffb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xcp clear turnoffb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
cw_turnoff turnoff vss 8f                                     $ wire estimate, 80 um of Metal2 to the pump and back
cw_upb upb vss 4f                                             $ wire estimate, 40 um of Metal2 to the pump
cw_dnb dnb vss 4f
.ends pfd

.subckt pfd_latch clk qb reset vdd vss
* PRECHARGE
xp1 n1 reset vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1            $ reset blocks the precharge
xp2 x clk n1 vdd sg13_lv_pmos w=2u l=0.2u ng=1
xn1 x reset vss vss sg13_lv_nmos w=2u l=0.2u ng=1

* EVALUATE
* The clock edge sets the latch through this stack alone. Its devices are
* several times the kit cells' W*L, since its spread is the static phase
* error's, and the clock device is kept small for the input's edge.
xn2 qb clk n2 vss sg13_lv_nmos w=4u l=0.2u ng=1     $ the clock input, about 11 fF with xp2
xn3 n2 x vss vss sg13_lv_nmos w=8u l=0.2u ng=2
xp3 qb x vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1

* KEEPER
* qb is dynamic while the clock is low, which lasts a whole release when the
* dividers are held, so a weak keeper holds it high.
xkn qk qb vss vss sg13_lv_nmos w=0.5u l=0.2u ng=1
xkp qk qb vdd vdd sg13_lv_pmos w=0.5u l=0.2u ng=1
xkeep qb qk vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
.ends pfd_latch
