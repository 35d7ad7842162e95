* two floating nets in a chain from a to b, and a port p touched only by a capacitor
.subckt chain a b p vss
X1 a b vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a f1 1e-15
Cw1 f1 f2 1e-15
Cw2 f2 b 1e-15
Cw3 p vss 3e-15
Cw4 a a 5e-15
Rfloat0 f1 0 1e15
Rfloat1 f2 0 1e15
.ends chain
