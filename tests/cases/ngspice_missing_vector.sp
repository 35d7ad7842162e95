ngspice run check: a measure of a node that does not exist
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 10p 10n
meas tran out_peak max v(output)
.endc
.end
