* lowifpole_buffer from pole-node sources into the ADC load
* ----------------------------------------------------------------------------
* buffer.sp : gain, high-pass corner and output common mode
* ----------------------------------------------------------------------------

.include ../ip/lowifpole_bias.sp
.option num_threads=1

* supply, the buffer on its own supply source
vsupply    vdd   0     {vdd}
vbuffer    vddb  0     {vdd}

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

* power-down pin, same register, normal mode
vpd        pdd   0     0
rpd        pdd   pd    1k

* pole 2 nodes, at their level and impedance, 1 V differential a channel
vinip      sourceip 0  dc 0.34 ac 0.5 0
vinin      sourcein 0  dc 0.34 ac 0.5 180
vinqp      sourceqp 0  dc 0.34 ac 0.5 -90
vinqn      sourceqn 0  dc 0.34 ac 0.5 90
rsip       sourceip ip  15k
rsin       sourcein in  15k
rsqp       sourceqp qp  15k
rsqn       sourceqn qn  15k

xbias      iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd 0              lowifpole_bias
xdut       ip in qp qn outip outin outqp outqn vbn_buf pd vddb 0 lowifpole_buffer

* ADC load
cadcip     outip 0     1p
cadcin     outin 0     1p
cadcqp     outqp 0     1p
cadcqn     outqn 0     1p

.control
let out_cm_v = 0
let current_ua = 0
let sink_margin_v = 0
let follower_margin_v = 0
op
let out_cm_v = (v(outip) + v(outin) + v(outqp) + v(outqn)) / 4
let current_ua = -i(vbuffer) * 1e6

* VDS over the saturation voltage of the I+ follower and its sink. The names
* are those of the schematic, so run with --schematic.
let sink_margin_v = @n.xdut.xsip.nsg13_lv_nmos[vds] - @n.xdut.xsip.nsg13_lv_nmos[vdss]
let follower_margin_v = @n.xdut.xmip.nsg13_lv_nmos[vds] - @n.xdut.xmip.nsg13_lv_nmos[vdss]
echo "out_cm_v = $&out_cm_v"
echo "current_ua = $&current_ua"
echo "sink_margin_v = $&sink_margin_v"
echo "follower_margin_v = $&follower_margin_v"

ac dec 50 1k 1g
let gain = mag(v(outip) - v(outin))
meas ac gain_2mhz find gain at=2meg
meas ac passband max gain
let edge = passband / sqrt(2)
meas ac highpass_hz when gain=edge rise=1
meas ac lowpass_hz when gain=edge fall=last
let gain_db = 20 * log10(gain_2mhz)
let highpass_khz = highpass_hz / 1e3
let lowpass_mhz = lowpass_hz / 1e6
echo "gain_db = $&gain_db"
echo "highpass_khz = $&highpass_khz"
echo "lowpass_mhz = $&lowpass_mhz"
.endc

.end
