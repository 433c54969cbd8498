* ----------------------------------------------------------------------------
* noise.sp : output noise of the I channel and its gain
* ----------------------------------------------------------------------------

* KLU breaks .noise
.option num_threads=1 sparse

.control
op
ac lin {points} {start} {stop}
write {raw_gain} v(outip) v(outin) v(outqp) v(outqn)
noise v(outip,outin) vinip lin {points} {start} {stop}
setplot noise1
write {raw_noise} onoise_spectrum
.endc
