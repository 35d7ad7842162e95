* three identical switches, one of another width, two with m=2, and a resistor
.subckt merge a b g vss
X1 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u
X2 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u
X3 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u
X4 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=5u l=0.13u
X5 b g vss vss sg13_lv_pmos w=1u l=0.13u m=2
X6 b g vss vss sg13_lv_pmos w=1u l=0.13u m=2
X7 a b vss rppd l=24u w=0.5u b=3
X8 a b vss rppd l=24u w=0.5u b=3
.ends merge
