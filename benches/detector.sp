* lowifpole_detector alone, a lead and a lag window and its supply current
* ----------------------------------------------------------------------------
* detector.sp : decisions and supply current of the phase detector
* ----------------------------------------------------------------------------

.include ../ip/lowifpole_bias.sp
.include ../ip/lowifpole_detector.sp
.option num_threads=1 method=gear reltol=1e-4

* supply of the bias block, and the detector's own
vsupply    vdd   0     {vdd}
vdetector  vddd  0     {vdd}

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

xbias      iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0           lowifpole_bias

* ---- Plan ----------------------------------------------------------------------
* squares from 1 us, 500 ns period; each window is 16 us of reset, 128 us of
* integration and 1 us of comparison; en falls at 292 us
.param tsq = 1u
.param edge = 2n
.param half = 250n

* chop is sq_q, a quarter period behind sq_i
vchop      chopd  0    pulse(0 {vdd} {tsq + 125n} {edge} {edge} {half - edge} 500n)
vchop_b    chopbd 0    pulse({vdd} 0 {tsq + 125n} {edge} {edge} {half - edge} 500n)
vrst       rstd   0    pwl(0 {vdd} 17u {vdd} {17u + edge} 0 146u 0 {146u + edge} {vdd}
+                          162u {vdd} {162u + edge} 0 291u 0 {291u + edge} {vdd})
vclk       clkd   0    pwl(0 0 145u 0 {145u + edge} {vdd} 146u {vdd} {146u + edge} 0
+                          290u 0 {290u + edge} {vdd} 291u {vdd} {291u + edge} 0)
ven        end    0    pwl(0 {vdd} 292u {vdd} {292u + edge} 0)
rchop      chopd  chop    1k
rchop_b    chopbd chop_b  1k
rrst       rstd   rst     1k
rclk       clkd   clk_cmp 1k
ren        end    en      1k

* Sense input along the inverse of the chop fundamental, 1 mV differential,
* about the Q-phase part that half a code step leaves at pole 2's I node.
* That is a lead in the first window and a lag in the second.
.param amplitude = 1m
.param sense_cm = 0.3
bsense_p   sourcep 0   v = {sense_cm} + (time < 146u ? 0.5 : -0.5) * {amplitude} * cos(2 * pi * 2meg * (time - {tsq}))
bsense_n   sourcen 0   v = {sense_cm} - (time < 146u ? 0.5 : -0.5) * {amplitude} * cos(2 * pi * 2meg * (time - {tsq}))
vdummy     sourced 0   {sense_cm}
rsense_p   sourcep sense_p  10k
rsense_n   sourcen sense_n  10k
rdummy_p   sourced dummy_p  10k
rdummy_n   sourced dummy_n  10k

xdut       sense_p sense_n dummy_p dummy_n chop chop_b rst clk_cmp en decision
+          vbn_buf vddd 0                                     lowifpole_detector

* calibrator input
xload_p    decision_b decision vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 mm_ok=0
xload_n    decision_b decision 0    0    sg13_lv_nmos w=0.3u l=0.13u ng=1 mm_ok=0
cload      decision 0    20f

.control
tran 2n 312u 0 10n
let vint = v(xdut.int_p) - v(xdut.int_n)
let supply_a = -i(vdetector)
meas tran vint_lead find vint at=144.9u
meas tran vint_lag find vint at=289.9u
meas tran decision_lead_v find v(decision) at=145.9u
meas tran decision_lag_v find v(decision) at=290.9u
meas tran current_on avg supply_a from=20u to=140u
meas tran current_off avg supply_a from=308u to=312u

* a level within 10 % of either rail counts as a decision
let supply = @vdetector[dc]
let decision_lead = 0
let decision_lag = 0
let undecided = 0
if decision_lead_v > 0.9 * supply
  let decision_lead = 1
end
if decision_lag_v > 0.9 * supply
  let decision_lag = 1
end
if abs(decision_lead_v - supply / 2) < 0.4 * supply
  let undecided = undecided + 1
end
if abs(decision_lag_v - supply / 2) < 0.4 * supply
  let undecided = undecided + 1
end
let wrong_decisions = (1 - decision_lead) + decision_lag + undecided
let vint_lead_mv = vint_lead * 1e3
let vint_lag_mv = vint_lag * 1e3
let current_ua = current_on * 1e6
let off_current_na = current_off * 1e9
echo "vint_lead_mv = $&vint_lead_mv"
echo "vint_lag_mv = $&vint_lag_mv"
echo "decision_lead = $&decision_lead"
echo "decision_lag = $&decision_lag"
echo "undecided = $&undecided"
echo "wrong_decisions = $&wrong_decisions"
echo "current_ua = $&current_ua"
echo "off_current_na = $&off_current_na"
.endc

.end
