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
