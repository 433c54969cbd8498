* rc_lowpass.sp : 1 kOhm and 159.15 nF, corner at 1 kHz
vin in 0 dc 0 ac 1
r1  in out 1k
c1  out 0 159.155n
.control
ac dec 20 10 100k
write {raw} v(out) v(in)
.endc
.end
