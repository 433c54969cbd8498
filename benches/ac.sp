* ----------------------------------------------------------------------------
* ac.sp : AC sweep of the whole filter, one drive sequence
* ----------------------------------------------------------------------------

.option num_threads=1
.save v(outip) v(outin) v(outqp) v(outqn) {probes}

.control
op
write {op_raw}
ac lin {points} {start} {stop}
write {raw} v(outip) v(outin) v(outqp) v(outqn)
.endc
