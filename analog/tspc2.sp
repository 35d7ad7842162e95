.subckt tspc2 clk q rst vdd vss
* INPUT STAGE
xp1 stack1 toggle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 n1 clk stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 n1 toggle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PRECHARGE STAGE
xp3 stack2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4 n2 rst stack2 vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ reset blocks the precharge
xn2 n2 n1 stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 stack3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4 n2 rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ and holds n2 low, so toggle stays high

* EVALUATE STAGE
xp5 toggle n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn5 toggle clk stack4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 stack4 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTER
xp6 q toggle vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ refbuf's output size, so fdiv and fref reach the detector with equal edges
xn7 q toggle vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends tspc2

.subckt tspc2_set clk q rst vdd vss
* RESET INVERTER
xrp rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xrn rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* INPUT STAGE
* Reset holds n1 low, so that n2 cannot discharge whatever the clock does and
* the stage leaves reset without an edge.
xp0 stack0 rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ twice the others, since it adds a third device to the stack
xp1 stack1 toggle stack0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 n1 clk stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 n1 toggle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn1r n1 rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* PRECHARGE STAGE
xp3 stack2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4 n2 vss stack2 vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ always on, keeps tspc2's precharge stack
xp4r n2 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ holds n2 high in reset while the clock is high
xn2 n2 n1 stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 stack3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* EVALUATE STAGE
xp5 toggle n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn5 toggle clk stack4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 stack4 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn5r toggle rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1    $ holds toggle low, the least drain on the output's edge

* OUTPUT INVERTER
xp6 q toggle vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ as tspc2
xn7 q toggle vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends tspc2_set

.subckt tspc2_armed clk q rst vdd vss
* ARMING
* After reset the stage is armed only while the clock is high, so its first
* edge comes from the first rising clock edge after a whole low phase. That
* puts the threshold of the release at a falling clock edge instead of a
* rising one.
xrp rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ twice tspc2_set's, for a quick arming that spreads the release less
xrn rstb rst vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xap armb rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xan1 armb clk astack vss sg13_lv_nmos w=1u l=0.13u ng=1     $ 1.5 fF on the clock, which its edge hardly notices
xan2 astack rstb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* KEEPER
* Once armed, armb is held low. Left floating it followed n2 through xp4 and
* xn4 and slowed every rising output edge by 4.5 ps at tt.
xkp arm armb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xkn arm armb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xkeep armb arm astack vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* INPUT STAGE
xp1 stack1 toggle vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp2 n1 clk stack1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn1 n1 toggle vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* PRECHARGE STAGE
xp3 stack2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xp4 n2 armb stack2 vdd sg13_lv_pmos w=1u l=0.13u ng=1    $ blocks the precharge until armed
xn2 n2 n1 stack3 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn3 stack3 clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn4 n2 armb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    $ and holds n2 low, so toggle stays high

* EVALUATE STAGE
xp5 toggle n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn5 toggle clk stack4 vss sg13_lv_nmos w=1u l=0.13u ng=1
xn6 stack4 n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT INVERTER
xp6 q toggle vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2    $ as tspc2
xn7 q toggle vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends tspc2_armed
