ngspice run check: a clean run
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 10p 10n
meas tran out_high find v(out) at=5.9n
meas tran out_rise when v(out)=0.5 rise=1
echo "out_high_v = $&out_high"
.endc
.end
