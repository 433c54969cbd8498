* ----------------------------------------------------------------------------
* tran.sp : start-up from a supply ramp, then two tones
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

.control
tran {step} {stop} 0 {max_step}
write {raw} v(vdd) i(vsupply) v(outip) v(outin) v(outqp) v(outqn)
+ v(xdut.p1ip) v(xdut.p1in) v(xdut.p1qp) v(xdut.p1qn)
+ v(xdut.p2ip) v(xdut.p2in) v(xdut.p2qp) v(xdut.p2qn)
.endc
