* Bench-side sources of a standby exit: the reference and codes of the loop
* decks, with the logic's control flops as the sequencer drives them out of
* STANDBY. vco_en rises at exit_at (RESTART), tail_bypass falls at arm_at
* (ARM), and pfd_rst, div_release and pump_en change together at acquire_at
* (ACQUIRE). The loop decks' own control sources end on nodes of their own here.
.subckt standby_sources ref_in band0 band1 band2 band3 trim0 trim1 trim2 pump_en pfd_rst preset vco_en tail_bypass
+ div_release vdd vss
+ params: ref_delay=1n ref_hz=200e6 exit_at=2n arm_at=302n acquire_at=312n
+ b0=0 b1=0 b2=0 b3=0 t0=1 t1=1 t2=0

xbase ref_in band0 band1 band2 band3 trim0 trim1 trim2 base_pump base_pfd preset base_en base_release vdd vss
+ loop_sources params: ref_delay={ref_delay} ref_hz={ref_hz} b0={b0} b1={b1} b2={b2} b3={b3} t0={t0} t1={t1} t2={t2}

* CONTROLS
* Each flop switches in 50 ps and drives its buffer in pll.sp through 200 ohms.
ven en_src vss pwl(0 0 {exit_at} 0 {exit_at+50p} {vdd})
ren en_src vco_en 200
vbypass bypass_src vss pwl(0 {vdd} {arm_at} {vdd} {arm_at+50p} 0)
rbypass bypass_src tail_bypass 200
vacquire acquire_src vss pwl(0 0 {acquire_at} 0 {acquire_at+50p} {vdd})
rpump acquire_src pump_en 200
rrelease acquire_src div_release 200
vheld held_src vss pwl(0 {vdd} {acquire_at} {vdd} {acquire_at+50p} 0)
rpfd held_src pfd_rst 200
.ends standby_sources
