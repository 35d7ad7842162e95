* Bench-side sources shared by the loop decks. They stand for the pin driver and
* the logic's output flops, and feed the logic output buffers at the top level.
.subckt loop_sources ref_in band0 band1 band2 band3 trim0 trim1 trim2 pump_en pfd_rst preset vco_en div_release vdd vss
+ params: ref_delay=10n ref_hz=200e6 step_at=1 step_hz=201e6 release_at=15n pfd_release_at=12n
+ shift=0 shift_from=1 shift_to=2
+ b0=0 b1=0 b2=0 b3=0 t0=1 t1=1 t2=0

* REFERENCE
* The pin driver's 150 ps ramps, high for half a period, with the first rising
* edge starting at ref_delay. Between shift_from and shift_to the edges move
* steadily by shift, later when positive. At step_at the frequency changes to
* step_hz with no jump in phase, so step_at should fall at the start of a cycle.
.param step_phase={(step_at-ref_delay-shift)*ref_hz}
bphase cycles vss v=time<{step_at} ? (time-{ref_delay})*{ref_hz}
+ - {shift*ref_hz}*min(1, max(0, (time-{shift_from})/{shift_to-shift_from})) : {step_phase}+(time-{step_at})*{step_hz}
bref ref_src vss v={vdd}*ref_level(v(cycles), time<{step_at} ? {ref_hz} : {step_hz})
.func ref_level(p, f) { p < 0 ? 0 : ramp_level((p-floor(p))/f, 0.5/f) }
.func ramp_level(x, half) { x < 150p ? x/150p : x < half ? 1 : x < half+150p ? 1-(x-half)/150p : 0 }
rref ref_src ref_in 50                     $ pin driver impedance

* PRESET CODES
vb0 b0_src vss {b0*vdd}
vb1 b1_src vss {b1*vdd}
vb2 b2_src vss {b2*vdd}
vb3 b3_src vss {b3*vdd}
rb0 b0_src band0 200                       $ logic output flop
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
