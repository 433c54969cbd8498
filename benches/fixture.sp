* ----------------------------------------------------------------------------
* fixture.sp : whole filter between source, reference and ADC load
* ----------------------------------------------------------------------------

* 1 TOhm from every node to ground. The calibration blocks leave a few nodes
* held only by leakage while idle, and from zero volts ngspice's operating
* point then ended on its transient fallback, with pole 1's gates unsettled
* and f0 about 1.6 % high. The shunt moves f0 by under 0.01 %.
.option rshunt=1e12

* supply
vsupply  vdd    0      {supply}

* reference, the system's PMOS mirror, whose 2 uA input pd turns off
* Its devices are left out of the mismatch draw, because the accuracy of the
* reference is the system's, not the filter's. The input gives way below
* 50 mV as a sink transistor does, because an ideal 2 uA drove refgate to
* nan while source stepping ramped vdd from zero.
breference        refgate 0       i = 1u * (1 - tanh((v(pd) - v(vdd) / 2) / 0.02)) * tanh(v(refgate) / 0.05)
xreference_diode  refgate refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xreference_mirror iref    refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
creference        iref    0       0.2p

* trim pins, register output resistance
vt4      t4d    0      {t4}
vt3      t3d    0      {t3}
vt2      t2d    0      {t2}
vt1      t1d    0      {t1}
vt0      t0d    0      {t0}
rt4      t4d    t4     1k
rt3      t3d    t3     1k
rt2      t2d    t2     1k
rt1      t1d    t1     1k
rt0      t0d    t0     1k

* power-down and mode pins, same register
vpd      pdd    0      {pd}
rpd      pdd    pd     1k
vwide    wided  0      {wide}
rwide    wided  wide   1k

* calibration pins, same register
vcal_en  cal_end  0      {cal_en}
vsq_i    sq_id    0      {sq_i}
vsq_ib   sq_ibd   0      {sq_ib}
vsq_q    sq_qd    0      {sq_q}
vsq_qb   sq_qbd   0      {sq_qb}
vrst     rstd     0      {rst}
vclk_cmp clk_cmpd 0      {clk_cmp}
rcal_en  cal_end  cal_en   1k
rsq_i    sq_id    sq_i     1k
rsq_ib   sq_ibd   sq_ib    1k
rsq_q    sq_qd    sq_q     1k
rsq_qb   sq_qbd   sq_qb    1k
rrst     rstd     rst      1k
rclk_cmp clk_cmpd clk_cmp  1k

* decision into the calibrator, one CMOS input and its wire
xdecision_p  decision_b decision vdd vdd  sg13_lv_pmos w=0.5u l=0.13u ng=1 mm_ok=0
xdecision_n  decision_b decision 0   0    sg13_lv_nmos w=0.3u l=0.13u ng=1 mm_ok=0
cdecision    decision   0        20f

* source, 5 kOhm a pin
vinip    sourceip  0      {drive_ip}
vinin    sourcein  0      {drive_in}
vinqp    sourceqp  0      {drive_qp}
vinqn    sourceqn  0      {drive_qn}
rsip     sourceip  inip   5k
rsin     sourcein  inin   5k
rsqp     sourceqp  inqp   5k
rsqn     sourceqn  inqn   5k

* filter
xdut inip inin inqp inqn outip outin outqp outqn iref t4 t3 t2 t1 t0 pd
+    cal_en sq_i sq_ib sq_q sq_qb rst clk_cmp decision wide vdd 0 {cell}

* ADC load
cadcip   outip  0      1p
cadcin   outin  0      1p
cadcqp   outqp  0      1p
cadcqn   outqn  0      1p
