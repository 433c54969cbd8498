* lowifpole_bias trim DAC into a pole 2 input device, codes 0 to 31
* ----------------------------------------------------------------------------
* bias.sp : pole current and DAC steps over the trim codes
* ----------------------------------------------------------------------------

.include ../ip/lowifpole_bias.sp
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

xbias      iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0           lowifpole_bias

* pole 2 M_IN, drain held at the node level
xinput     drain vbp vdd vdd  sg13_lv_pmos  w=35.805u  l=2u  ng=21
vdrain     drain 0     0.34

.control
let supply = @vsupply[dc]
let current = vector(32)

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
  op
  let current[$code] = i(vdrain)
  destroy all
end

* steps in units of the mean step from code 0 to 31
let lsb = (current[31] - current[0]) / 31
let step = (current[1,31] - current[0,30]) / lsb
let reset_ua = current[16] * 1e6
let lsb_na = lsb * 1e9
let step_16_lsb = step[15]
let min_step_lsb = vecmin(step)
echo "reset_ua = $&reset_ua"
echo "lsb_na = $&lsb_na"
echo "step_16_lsb = $&step_16_lsb"
echo "min_step_lsb = $&min_step_lsb"
.endc

.end
