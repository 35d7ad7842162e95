.subckt garbled a b vss
X1 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a 1e-15
.ends garbled
