* ----------------------------------------------------------------------------
* pd.sp : power-down cycle under a +2 MHz tone
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

.control
tran {step} {stop} 0 {max_step}
write {raw} v(pd) v(vdd) i(vsupply) v(iref) v(outip) v(outin) v(outqp) v(outqn)
+ v(xdut.vbp) v(xdut.vbn_buf) v(xdut.xbias.ref_top) v(xdut.xbias.ref_mid)
+ v(xdut.xbias.pd_bar) v(xdut.xbuffer.bias) v(xdut.xbuffer.gip) v(xdut.xpole1.gip)
+ v(xdut.p1ip) v(xdut.p1in) v(xdut.p2ip) v(xdut.p2in)
wrnodev {state}
.endc
