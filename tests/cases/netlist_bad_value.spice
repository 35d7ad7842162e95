.subckt bad a b vss
X1 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a b one_femto
.ends bad
