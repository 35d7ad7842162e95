ngspice run check: an operating point that no method finds
b1 0 out i = exp(v(out))
r1 out 0 1k

.control
set num_threads=1
op
echo "out_v = $&v(out)"
.endc
.end
