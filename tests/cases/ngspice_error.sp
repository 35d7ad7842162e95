ngspice run check: an instance of a subcircuit that does not exist
v1 in 0 1
r1 in out 1k
x1 out 0 missing_cell

.control
set num_threads=1
op
echo "out_v = $&v(out)"
.endc
.end
