* a floating net f between a, b and c, and two parallel capacitors from a to b
.subckt star a b c vss
X1 a b c vss sg13_lv_nmos w=1u l=0.13u
Cw0 a f 2e-15
Cw1 b f 2e-15
Cw2 c f 4e-15
Cw3 a b 1e-15
Cw4 b a 0.5f
Rfloat0 f 0 1e15
.ends star
