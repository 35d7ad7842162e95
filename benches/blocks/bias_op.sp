gamlock bias operating point
xbias ib_vco ib_div1 ib_div2 ib_c2s ib_buf ib_cp vmid vdd 0 bias
xunused0 ib_vco 0 bias_load
xunused1 ib_div1 0 bias_load
xunused2 ib_div2 0 bias_load
xunused3 ib_c2s 0 bias_load
xunused4 ib_buf 0 bias_load
xunused5 ib_cp 0 bias_load
.control
set num_threads=1
op
echo "vmid = $&v(vmid)"
.endc
.end
