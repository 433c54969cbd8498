* ----------------------------------------------------------------------------
* twotone.sp : tones into the whole filter from its operating point
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

.control
tran {step} {stop} 0 {max_step}
write {raw} v(outip) v(outin) v(outqp) v(outqn)
.endc
