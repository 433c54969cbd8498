* lowifpole_pole2 alone at the reset code, loaded by the buffer
* ----------------------------------------------------------------------------
* pole2.sp : f_p, Q and peak gain of the second complex pole
* ----------------------------------------------------------------------------

.include ../ip/lowifpole_bias.sp
.include ../ip/lowifpole_buffer.sp
.include ../ip/lowifpole_detector.sp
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

* trim pins at code 16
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

* power-down and mode pins, same register, narrow mode first
vpd        pdd   0     0
rpd        pdd   pd    1k
vwide      wided 0     0
rwide      wided wide  1k

* positive sequence, 1 V differential a channel, 5 kOhm a pin, at the
* level of pole 1's nodes
vinip      sourceip 0  dc 0.34 ac 0.5 0
vinin      sourcein 0  dc 0.34 ac 0.5 180
vinqp      sourceqp 0  dc 0.34 ac 0.5 -90
vinqn      sourceqn 0  dc 0.34 ac 0.5 90
rsip       sourceip inip  5k
rsin       sourcein inin  5k
rsqp       sourceqp inqp  5k
rsqn       sourceqn inqn  5k

* rotation closed as in the top level
xbias      iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0           lowifpole_bias
xdut       inip inin inqp inqn oip oin oqp oqn
+          oqp oqn oin oip vbp wide vdd 0                     lowifpole_pole2

* buffer and ADC load
xbuffer    oip oin oqp oqn outip outin outqp outqn vbn_buf pd vdd 0
+                                                             lowifpole_buffer
cadcip     outip 0     1p
cadcin     outin 0     1p
cadcqp     outqp 0     1p
cadcqn     outqn 0     1p

* detector idle
xdetector  oip oin oqp oqn 0 vdd vdd 0 0 decision vbn_buf vdd 0
+                                                             lowifpole_detector

.control
let node_v = 0
let split = 0
let split_wide = 0
let supply = 0
let fp_mhz = 0
let q = 0
let peak_gain_db = 0
let phase_fall_deg = 0
let image_over = 0
op
let node_v = (v(oip) + v(oin) + v(oqp) + v(oqn)) / 4
let split = abs(v(oip) - v(oin)) + abs(v(oqp) - v(oqn))
let supply = v(vdd)
echo "node_v = $&node_v"

* ---- Narrow mode -----------------------------------------------------------
ac lin 4801 0.2meg 5meg
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
let hpos = mag((vi + j(vq)) / 2)
let phase_deg = cph((vi + j(vq)) / 2) * 180 / pi
let hneg = mag((vi - j(vq)) / 2)
meas ac peak_gain max hpos
meas ac image_gain max hneg
meas ac peak_hz max_at hpos
let edge = peak_gain / sqrt(2)
meas ac lower_hz when hpos=edge rise=1
meas ac upper_hz when hpos=edge fall=last
meas ac phase_lower find phase_deg at=lower_hz
meas ac phase_upper find phase_deg at=upper_hz

* A pole in the right half plane keeps an ordinary magnitude, but its phase
* rises through the band where a stable one falls by about 90 degrees.
let phase_fall_deg = phase_lower - phase_upper
let fp_mhz = peak_hz / 1e6
let q = peak_hz / (upper_hz - lower_hz)
let peak_gain_db = 20 * log10(peak_gain)
let image_over = image_gain / peak_gain

* ---- Wide mode -------------------------------------------------------------
alter vwide dc = $&supply
op
let split_wide = abs(v(oip) - v(oin)) + abs(v(oqp) - v(oqn))
ac lin 5801 0.4meg 12meg
let vi = v(oip) - v(oin)
let vq = v(oqp) - v(oqn)
let hpos = mag((vi + j(vq)) / 2)
let phase_deg = cph((vi + j(vq)) / 2) * 180 / pi
let hneg = mag((vi - j(vq)) / 2)
meas ac peak_gain_wide max hpos
meas ac image_gain_wide max hneg
meas ac peak_hz_wide max_at hpos
let edge = peak_gain_wide / sqrt(2)
meas ac lower_hz_wide when hpos=edge rise=1
meas ac upper_hz_wide when hpos=edge fall=last
meas ac phase_lower_wide find phase_deg at=lower_hz_wide
meas ac phase_upper_wide find phase_deg at=upper_hz_wide
let phase_fall_wide_deg = phase_lower_wide - phase_upper_wide

* A latched pair, a growing pole or a pole on negative frequencies leaves
* the figures out.
let good = 1
if split > 0.01
  echo "failed: pole 2 latched, nodes split by $&split V"
  let good = 0
end
if split_wide > 0.01
  echo "failed: pole 2 latched in wide mode, nodes split by $&split_wide V"
  let good = 0
end
if phase_fall_deg < 0
  echo "failed: pole 2 in the right half plane, phase of H+ falls by $&phase_fall_deg deg through the band"
  let good = 0
end
if phase_fall_wide_deg < 0
  echo "failed: pole 2 in the right half plane in wide mode, phase of H+ falls by $&phase_fall_wide_deg deg through the band"
  let good = 0
end
if image_over >= 1
  echo "failed: pole 2 peaks on negative frequencies"
  let good = 0
end
if image_gain_wide >= peak_gain_wide
  echo "failed: pole 2 peaks on negative frequencies in wide mode"
  let good = 0
end

if good = 1
  let fp_wide_mhz = peak_hz_wide / 1e6
  let q_wide = peak_hz_wide / (upper_hz_wide - lower_hz_wide)
  let fp_ratio = fp_wide_mhz / fp_mhz
  let q_ratio = q_wide / q
  echo "fp_mhz = $&fp_mhz"
  echo "q = $&q"
  echo "peak_gain_db = $&peak_gain_db"
  echo "phase_fall_deg = $&phase_fall_deg"
  echo "fp_wide_mhz = $&fp_wide_mhz"
  echo "q_wide = $&q_wide"
  echo "fp_ratio = $&fp_ratio"
  echo "q_ratio = $&q_ratio"
  echo "phase_fall_wide_deg = $&phase_fall_wide_deg"
end
.endc

.end
