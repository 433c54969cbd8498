* ----------------------------------------------------------------------------
* startup.sp : supply ramp whose end state seeds an operating point
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

.control
tran {step} {stop} 0 {max_step}
write {raw} v(vdd)
wrnodev {state}
.endc
