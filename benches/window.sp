* ----------------------------------------------------------------------------
* window.sp : one calibration window of the detector on the whole filter
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4
.save v(vdd) i(vsupply) v(decision) v(sq_i) v(sq_q) v(rst) v(clk_cmp)
+ v(xdut.p2ip) v(xdut.p2in) v(xdut.p2qp) v(xdut.p2qn) {probes}

.control
tran {step} {stop} 0 {max_step}
write {raw}
.endc
