* ----------------------------------------------------------------------------
* cmloop.sp : common-mode loops of both poles, broken at cip and cin
* ----------------------------------------------------------------------------

.option num_threads=1

* 1 TOhm from every node to ground, as in the fixture, for the idle
* calibration blocks' nodes that only leakage holds
.option rshunt=1e12

* supply
vsupply  vdd    0      {vdd}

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
vt4      t4d    0      0
vt3      t3d    0      0
vt2      t2d    0      0
vt1      t1d    0      0
vt0      t0d    0      0
rt4      t4d    t4     1k
rt3      t3d    t3     1k
rt2      t2d    t2     1k
rt1      t1d    t1     1k
rt0      t0d    t0     1k

* power-down and mode pins, same register
vpd      pdd    0      0
rpd      pdd    pd     1k
vwide    wided  0      {wide}
rwide    wided  wide   1k

* inputs at rest
rsip     inip   incm   5k
rsin     inin   incm   5k
rsqp     inqp   incm   5k
rsqn     inqn   incm   5k
vincm    incm   0      {vcm}

* blocks as in the top level with calibration idle, the I rotation opened
xbias    iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0             lowifpole_bias
xinject  inip inin inqp inqn 0 vdd 0 vdd inj_ip inj_in inj_qp inj_qn
+        0 wide wide_en vdd 0                                lowifpole_inject
xpole1   inip inin inqp inqn p1ip p1in p1qp p1qn
+        x1ip x1in p1in p1ip inj_ip inj_in inj_qp inj_qn
+        vbp wide_en vdd 0                                   lowifpole_pole1
xpole2   p1ip p1in p1qp p1qn p2ip p2in p2qp p2qn
+        x2ip x2in p2in p2ip vbp wide_en vdd 0               lowifpole_pole2
xdetector p2ip p2in p2qp p2qn 0 vdd vdd 0 0 decision vbn_buf vdd 0
+                                                            lowifpole_detector
xbuffer  p2ip p2in p2qp p2qn outip outin outqp outqn vbn_buf pd vdd 0
+                                                            lowifpole_buffer
cadcip   outip  0      1p
cadcin   outin  0      1p
cadcqp   outqp  0      1p
cadcqn   outqn  0      1p

* equal series sources at both I gates
vx1p     x1ip   p1qp   dc 0 ac 0
vx1n     x1in   p1qn   dc 0 ac 0
vx2p     x2ip   p2qp   dc 0 ac 0
vx2n     x2in   p2qn   dc 0 ac 0

* ngspice solves every op and ac from zero volts, and plain Newton often fails
* from there before gmin stepping converges. The r3_cmc vmax warnings and a
* singular xbuffer.bias come from that discarded first attempt.
.control
{steps}
.endc
