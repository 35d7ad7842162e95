ngspice run check: an operating point that only the transient fallback finds
b1 out 0 v = v(out) + 1
r1 out 0 1k

.control
set num_threads=1
op
echo "out_v = $&v(out)"
.endc
.end
