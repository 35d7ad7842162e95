* three identical switches, one of another width, two with m=2, resistors and
* capacitors in parallel, one resistor of another length, and a cell of no kit
* device, which stays as it is
.subckt merge a b g q vss
X1 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u
X2 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u
X3 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=0.13u
X4 a g b vss sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=5u l=0.13u
X5 b g vss vss sg13_lv_pmos w=1u l=0.13u m=2
X6 b g vss vss sg13_lv_pmos w=1u l=0.13u m=2
X7 a b vss rppd l=24u w=0.5u b=3
X8 a b vss rppd l=24u w=0.5u b=3
X10 a b vss rppd l=12u w=0.5u b=3
X11 a vss cap_cmim l=3.5u w=3.5u
X12 a vss cap_cmim l=3.5u w=3.5u
X9 b q sg13g2_inv_1
.ends merge
