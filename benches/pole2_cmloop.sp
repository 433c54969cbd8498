* pole 2 common-mode loop, broken at cip and cin
* ----------------------------------------------------------------------------
* pole2_cmloop.sp : pole 2 common-mode loop gain over the trim codes
* ----------------------------------------------------------------------------

.include ../ip/lowifpole_bias.sp
.include ../ip/lowifpole_buffer.sp
.option num_threads=1

* supply
vsupply    vdd   0     {vdd}

* reference, the system's PMOS mirror, whose 2 uA input pd turns off
* Its devices are left out of the mismatch draw, because the accuracy of the
* reference is the system's, not the filter's. The input gives way below
* 50 mV as a sink transistor does, because an ideal 2 uA drove refgate to
* nan while source stepping ramped vdd from zero.
breference        refgate 0       i = 1u * (1 - tanh((v(pd) - v(vdd) / 2) / 0.02)) * tanh(v(refgate) / 0.05)
xreference_diode  refgate refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xreference_mirror iref    refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
creference        iref    0       0.2p

* trim pins
vt4        t4d   0     0
vt3        t3d   0     0
vt2        t2d   0     0
vt1        t1d   0     0
vt0        t0d   0     0
rt4        t4d   t4    1k
rt3        t3d   t3    1k
rt2        t2d   t2    1k
rt1        t1d   t1    1k
rt0        t0d   t0    1k

* power-down pin, same register, normal mode
vpd        pdd   0     0
rpd        pdd   pd    1k

* pole 1 outputs at rest, its node impedance
rsip       inip  incm  15k
rsin       inin  incm  15k
rsqp       inqp  incm  15k
rsqn       inqn  incm  15k
vincm      incm  0     0.34

xbias      iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0           lowifpole_bias
xdut       inip inin inqp inqn oip oin oqp oqn
+          xip xin oin oip vbp 0 vdd 0                        lowifpole_pole2
xbuffer    oip oin oqp oqn outip outin outqp outqn vbn_buf pd vdd 0
+                                                             lowifpole_buffer
cadcip     outip 0     1p
cadcin     outin 0     1p
cadcqp     outqp 0     1p
cadcqn     outqn 0     1p

* equal series sources at both I gates
vxp        xip   oqp   dc 0 ac 1
vxn        xin   oqn   dc 0 ac 1

* ngspice solves every op and ac from zero volts, and plain Newton often fails
* from there before gmin stepping converges. The r3_cmc vmax warnings and a
* singular xbuffer.bias come from that discarded first attempt.
.control
let supply = @vsupply[dc]
let worst = -1
let worst_code = -1
let failed = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let c = $code
  let b4 = floor(c / 16)
  let b3 = floor(c / 8) - 2 * floor(c / 16)
  let b2 = floor(c / 4) - 2 * floor(c / 8)
  let b1 = floor(c / 2) - 2 * floor(c / 4)
  let b0 = c - 2 * floor(c / 2)
  let v4 = b4 * supply
  let v3 = b3 * supply
  let v2 = b2 * supply
  let v1 = b1 * supply
  let v0 = b0 * supply
  alter vt4 dc = $&v4
  alter vt3 dc = $&v3
  alter vt2 dc = $&v2
  alter vt1 dc = $&v1
  alter vt0 dc = $&v0

  * a latched pair shows as unequal nodes
  op
  let split_i = abs(v(oip) - v(oin))
  let split_q = abs(v(oqp) - v(oqn))
  if split_i > 0.01 | split_q > 0.01
    echo "pole 2 latched at code $code"
    let failed = 1
  end

  ac lin 1 10 10
  let vx = (v(xip) + v(xin)) / 2
  let vy = (v(oqp) + v(oqn)) / 2
  let ratio = vy / vx
  let angle = abs(cph(ratio)) * 180 / pi
  if angle > 10
    echo "loop phase at code $code is not regenerative"
    let failed = 1
  end
  let loop = real(ratio)
  if loop > worst
    let worst = loop
    let worst_code = c
  end
  destroy all
end

* a failed check leaves the figure out, so the row fails
if failed = 0
  echo "gain = $&worst"
  echo "worst_code = $&worst_code"
end
.endc

.end
