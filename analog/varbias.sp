.subckt varbias vvar1 vvar2 vvar3 vdd vss
* LADDER
* Twelve 700 ohm units put the taps at 7/12, 9/12 and 11/12 of vdd. Tap noise
* moves the frequency the same way as vctrl noise, so the ladder runs at 140 uA
* to keep the tap resistance near 2 kohm, and every tap has 20 pF to vss.
xr1 vss n1 vss rppd w=2u l=5u b=0
xr2 n1 n2 vss rppd w=2u l=5u b=0
xr3 n2 n3 vss rppd w=2u l=5u b=0
xr4 n3 n4 vss rppd w=2u l=5u b=0
xr5 n4 n5 vss rppd w=2u l=5u b=0
xr6 n5 n6 vss rppd w=2u l=5u b=0
xr7 n6 vvar1 vss rppd w=2u l=5u b=0
xr8 vvar1 n8 vss rppd w=2u l=5u b=0
xr9 n8 vvar2 vss rppd w=2u l=5u b=0
xr10 vvar2 n10 vss rppd w=2u l=5u b=0
xr11 n10 vvar3 vss rppd w=2u l=5u b=0
xr12 vvar3 vdd vss rppd w=2u l=5u b=0

* DECOUPLING
xc1 vvar1 vss cap_cmim w=115u l=115u
xc2 vvar2 vss cap_cmim w=115u l=115u
xc3 vvar3 vss cap_cmim w=115u l=115u
.ends varbias
