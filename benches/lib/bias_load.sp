* Stand-in for a receiving block's bias diode, on the bias outputs a deck leaves unused.
.subckt bias_load ib vss
xdiode ib ib vss vss sg13_lv_nmos w=2u l=0.5u
.ends bias_load
