.subckt refbuf in out vdd vss
* INPUT STAGE
xp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* OUTPUT STAGE
xp2 out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xn2 out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends refbuf
