ngspice run check: measures that find nothing, one of each form
v1 in 0 pulse(0 1 1n 10p 10p 5n 10n)
r1 in out 1k
c1 out 0 1p
.meas tran card_cross when v(out)=2 rise=1

.control
set num_threads=1
tran 10p 10n
meas tran out_peak max v(out)
meas tran never_high when v(out)=2 rise=1
meas tran after_end max v(out) from=20n to=30n
meas tran empty_average avg v(out) from=20n to=30n
echo "out_peak_v = $&out_peak"
.endc
.end
