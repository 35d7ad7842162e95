* Bench-side sources shared by the loop decks. The deck sets the .params
* band0..band3, trim0..trim2 (0 or 1), ref_delay, release_at and pfd_release_at.
.subckt loop_sources ref_in band0 band1 band2 band3 trim0 trim1 trim2 pump_en pfd_rst preset vco_en div_release vdd vss
+ params: ref_delay=10n release_at=15n pfd_release_at=12n b0=0 b1=0 b2=0 b3=0 t0=1 t1=1 t2=0

* REFERENCE
vref ref_src vss pulse(0 {vdd} {ref_delay} 150p 150p {2.5n-150p} 5n)
rref ref_src ref_in 50                     $ pin driver impedance

* PRESET CODES
vb0 b0_src vss {b0*vdd}
vb1 b1_src vss {b1*vdd}
vb2 b2_src vss {b2*vdd}
vb3 b3_src vss {b3*vdd}
rb0 b0_src band0 200
rb1 b1_src band1 200
rb2 b2_src band2 200
rb3 b3_src band3 200
vt0 t0_src vss {t0*vdd}
vt1 t1_src vss {t1*vdd}
vt2 t2_src vss {t2*vdd}
rt0 t0_src trim0 200
rt1 t1_src trim1 200
rt2 t2_src trim2 200

* CONTROLS
ven en_src vss {vdd}
ren en_src vco_en 200
vpump pump_src vss {vdd}
rpump pump_src pump_en 200
vpreset preset_src vss 0
rpreset preset_src preset 200
vpfd pfd_src vss pwl(0 {vdd} {pfd_release_at} {vdd} {pfd_release_at+50p} 0)
rpfd pfd_src pfd_rst 200
vrelease release_src vss pwl(0 0 {release_at} 0 {release_at+50p} {vdd})
rrelease release_src div_release 200
.ends loop_sources
