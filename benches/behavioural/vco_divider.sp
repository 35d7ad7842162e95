.subckt vco_divider vctrl tankp tankn fdiv div_release vdd vss
+ params: f0=6.4e9 amp=0.714 cvar=0.21p delay=574p latency=653p rise=62p

* The frequency against vctrl is oscillator_hz(v), a .func that the deck
* defines from the loop model's own curve of the band.
.param twopi=6.283185307179586
.param track=20p                                    $ time constant of the release phase hold
.param sharp={2.197/(rise*twopi*f0/32)}             $ tanh gain giving the 10-90% rise time

* CONTROL INPUT
cvar vctrl vss {cvar}                               $ varactors seen from vctrl

* EXCESS PHASE
* Only the phase in excess of f0*time is integrated, in cycles, so the node stays
* near zero and keeps its precision over microseconds. The source is off at the
* operating point, which starts the integrator from zero.
bexcess vss excess i=1n*(oscillator_hz(v(vctrl))-{f0})*(time>0 ? 1 : 0)
cexcess excess vss 1n
rexcess excess vss 1e12

* RELEASE
* The hold node follows the total phase with a 20 ps lag while div_release is low
* and keeps it once released. The lag is added back below.
bgate gate vss v=0.5*(1+tanh((v(div_release)-0.5*(v(vdd)+v(vss)))/0.05))
bhold vss hold i=1n*({f0}*time+v(excess)-v(hold))/{track}*(1-v(gate))
chold hold vss 1n
rhold hold vss 1e12

* TANK
btankp tankp vss v=v(vdd)-v(vss)+{amp/2}*sin({twopi}*({f0}*time+v(excess)))
btankn tankn vss v=v(vdd)-v(vss)-{amp/2}*sin({twopi}*({f0}*time+v(excess)))

* DIVIDED CLOCK
* Edges follow a falling tank crossing by delay. The first one is taken from the
* falling crossing nearest to release + latency - delay.
bcount count vss v={f0}*time+v(excess)-oscillator_hz(v(vctrl))*{delay}
+ -floor(v(hold)+{f0*track}+{(latency-delay)*f0})-0.5
bfdiv fdiv_src vss v=(v(vdd)-v(vss))*v(gate)*0.5*(1+tanh({sharp}*sin({twopi/32}*v(count))))
rfdiv fdiv_src fdiv 100                             $ output stage resistance
.ends vco_divider
