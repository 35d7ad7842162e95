.subckt varbias vvar1 vvar2 vvar3 vdd vss
* LADDER
* Ten 680 ohm units put vvar1 at vdd/2 and vvar2 at 0.7 vdd. The tap
* resistance stays near 1.5 kohm, since tap noise moves the frequency just as
* vctrl noise does.
xr1 vss n1 vss rppd w=2u l=5u b=0          $ 680 ohm, 175 uA down the ladder
xr2 n1 n2 vss rppd w=2u l=5u b=0
xr3 n2 n3 vss rppd w=2u l=5u b=0
xr4 n3 n4 vss rppd w=2u l=5u b=0
xr5 n4 vvar1 vss rppd w=2u l=5u b=0
xr6 vvar1 n6 vss rppd w=2u l=5u b=0
xr7 n6 vvar2 vss rppd w=2u l=5u b=0
xr8 vvar2 n8 vss rppd w=2u l=5u b=0
xr9 n8 n9 vss rppd w=2u l=5u b=0
xr10 n9 vdd vss rppd w=2u l=5u b=0

* TOP TAP
* vvar3 is vdd itself. It carries no current, so the three units only filter
* the supply together with the decoupling.
xr11 vdd n11 vss rppd w=2u l=5u b=0
xr12 n11 n12 vss rppd w=2u l=5u b=0
xr13 n12 vvar3 vss rppd w=2u l=5u b=0

* DECOUPLING
xc1 vvar1 vss cap_cmim w=115u l=115u       $ 20 pF, tap noise pole near 5 MHz
xc2 vvar2 vss cap_cmim w=115u l=115u
xc3 vvar3 vss cap_cmim w=115u l=115u
.ends varbias
