* lowifpole_inject on pole 1 at the reset code, input hold on, squares running
* ----------------------------------------------------------------------------
* inject.sp : hold resistance and injected fundamental at pole 1's gates
* ----------------------------------------------------------------------------

.include ../ip/lowifpole_bias.sp
.include ../ip/lowifpole_inject.sp
.include ../ip/lowifpole_pole1.sp
.include ../ip/lowifpole_pole2.sp
.include ../ip/lowifpole_buffer.sp
.option num_threads=1 method=gear reltol=1e-4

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

* trim pins at code 16, power-down pin low, register output resistance
vt4        t4d   0     {vdd}
vt3        t3d   0     0
vt2        t2d   0     0
vt1        t1d   0     0
vt0        t0d   0     0
rt4        t4d   t4    1k
rt3        t3d   t3    1k
rt2        t2d   t2    1k
rt1        t1d   t1    1k
rt0        t0d   t0    1k
vpd        pdd   0     0
rpd        pdd   pd    1k

* ---- Calibration pins ------------------------------------------------------------
* cal_en rises at 0.5 us, squares from 1 us at 2 MHz, sq_q a quarter period
* behind sq_i. The deck starts idle, as the calibrator does, because the
* operating point with the pairs held or offset fails from zero volts. With
* pole 2 extracted it can still end on ngspice's transient fallback, which
* the figures, taken after 20 us, do not see, since the deck has no latch.
.param tsq = 1u
.param edge = 2n
.param half = 250n
vcal_en    cal_end  0  pwl(0 0 0.5u 0 {0.5u + edge} {vdd})
vsq_i      sq_id    0  pulse(0 {vdd} {tsq} {edge} {edge} {half - edge} 500n)
vsq_ib     sq_ibd   0  pulse({vdd} 0 {tsq} {edge} {edge} {half - edge} 500n)
vsq_q      sq_qd    0  pulse(0 {vdd} {tsq + 125n} {edge} {edge} {half - edge} 500n)
vsq_qb     sq_qbd   0  pulse({vdd} 0 {tsq + 125n} {edge} {edge} {half - edge} 500n)
rcal_en    cal_end  cal_en  1k
rsq_i      sq_id    sq_i    1k
rsq_ib     sq_ibd   sq_ib   1k
rsq_q      sq_qd    sq_q    1k
rsq_qb     sq_qbd   sq_qb   1k

* ---- Inputs ----------------------------------------------------------------------
* 5 kOhm a pin at the mixer's common mode. With cal_en, each pair moves
* 10 mV apart, which drives about 1 uA through each closed gate.
.param offset = 5m
vinip      sourceip 0  pwl(0 0.6 0.5u 0.6 0.6u {0.6 + offset})
vinin      sourcein 0  pwl(0 0.6 0.5u 0.6 0.6u {0.6 - offset})
vinqp      sourceqp 0  pwl(0 0.6 0.5u 0.6 0.6u {0.6 + offset})
vinqn      sourceqn 0  pwl(0 0.6 0.5u 0.6 0.6u {0.6 - offset})
rsip       sourceip inip  5k
rsin       sourcein inin  5k
rsqp       sourceqp inqp  5k
rsqn       sourceqn inqn  5k

* ---- Filter front ----------------------------------------------------------------
xbias      iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0           lowifpole_bias
xdut       inip inin inqp inqn sq_i sq_ib sq_q sq_qb
+          inj_ip inj_in inj_qp inj_qn cal_en 0 wide_en vdd 0  lowifpole_inject
xpole1     inip inin inqp inqn oip oin oqp oqn
+          oqp oqn oin oip inj_ip inj_in inj_qp inj_qn
+          vbp 0 vdd 0                                        lowifpole_pole1
xnext      oip oin oqp oqn nip nin nqp nqn
+          nqp nqn nin nip vbp 0 vdd 0                        lowifpole_pole2
xbuffer    nip nin nqp nqn outip outin outqp outqn vbn_buf pd vdd 0
+                                                             lowifpole_buffer
cadcip     outip 0     1p
cadcin     outin 0     1p
cadcqp     outqp 0     1p
cadcqn     outqn 0     1p

.control
* Hold resistance and fundamental of each gate pair over 20 whole periods
* after 20 us, which leaves 12 time constants of the gate network.
tran 2n 41u 0 5n
let current_i = (v(sourceip) - v(inip)) / 5k
let current_q = (v(sourceqp) - v(inqp)) / 5k
let across_i = v(inip) - v(inin)
let across_q = v(inqp) - v(inqn)
meas tran mean_current_i avg current_i from=21u to=41u
meas tran mean_current_q avg current_q from=21u to=41u
meas tran mean_across_i avg across_i from=21u to=41u
meas tran mean_across_q avg across_q from=21u to=41u
let ron_i_ohm = mean_across_i / mean_current_i
let ron_q_ohm = mean_across_q / mean_current_q
let ron_ohm = ron_i_ohm
if ron_q_ohm > ron_i_ohm
  let ron_ohm = ron_q_ohm
end
echo "ron_i_ohm = $&ron_i_ohm"
echo "ron_q_ohm = $&ron_q_ohm"
echo "ron_ohm = $&ron_ohm"

let omega = 2 * pi * 2meg
let gate_i = v(xpole1.gip) - v(xpole1.gin)
let gate_q = v(xpole1.gqp) - v(xpole1.gqn)
let cos_ref = cos(omega * (time - 1u))
let sin_ref = sin(omega * (time - 1u))
let gate_i_cos = gate_i * cos_ref
let gate_i_sin = gate_i * sin_ref
let gate_q_cos = gate_q * cos_ref
let gate_q_sin = gate_q * sin_ref
meas tran i_cos integ gate_i_cos from=21u to=41u
meas tran i_sin integ gate_i_sin from=21u to=41u
meas tran q_cos integ gate_q_cos from=21u to=41u
meas tran q_sin integ gate_q_sin from=21u to=41u
let scale = 2 / 20u
let inject_i_mv = scale * sqrt(i_cos^2 + i_sin^2) * 1e3
let inject_q_mv = scale * sqrt(q_cos^2 + q_sin^2) * 1e3

* Q behind I by a quarter period for a positive sequence
let phase_i = ph(i_sin + j(i_cos)) * 180 / pi
let phase_q = ph(q_sin + j(q_cos)) * 180 / pi
let q_lag_deg = phase_i - phase_q
if q_lag_deg > 180
  let q_lag_deg = q_lag_deg - 360
end
if q_lag_deg < -180
  let q_lag_deg = q_lag_deg + 360
end
echo "inject_i_mv = $&inject_i_mv"
echo "inject_q_mv = $&inject_q_mv"
echo "q_lag_deg = $&q_lag_deg"
.endc

.end
