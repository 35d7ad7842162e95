ngspice run check: both gmin steppings fail and source stepping finds the operating point
v1 in 0 2
r1 out 0 1k
b1 out 0 i = v(out)*v(out)*v(out) - 2*v(out) + v(in)
.options noopiter

.control
set num_threads=1
op
echo "out_v = $&v(out)"
.endc
.end
