* ----------------------------------------------------------------------------
* mode.sp : wide raised and lowered under two tones
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

.control
tran {step} {stop} 0 {max_step}
write {raw} v(wide) v(xdut.wide_en) v(vdd) i(vsupply) v(outip) v(outin) v(outqp) v(outqn)
+ v(xdut.xpole1.narrow) v(xdut.xpole1.sw_ip) v(xdut.xpole2.sw_ip) v(xdut.p1ip) v(xdut.p2ip)
.endc
