clocks with known frequency and phase for the measurement tests
* Rerun with ngspice -b clocks.sp in this folder to regenerate clocks.txt.
vp p 0 sin(0.6 0.25 1g)
vn n 0 sin(0.6 -0.25 1g)
vref ref 0 pulse(0 1.2 1n 50p 50p 950p 2n)
vfb fb 0 pulse(0 1.2 1.03n 50p 50p 950p 2n)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 12n
wrdata clocks.txt v(p) v(n) v(ref) v(fb)
.endc
.end
