* ----------------------------------------------------------------------------
* logic.sp : trim register in Icarus driving the filter
* ----------------------------------------------------------------------------

.option num_threads=1 method=gear reltol=1e-4

* supply
vsupply  vdd    0      dc {vdd}

* reference, the system's PMOS mirror, whose 2 uA input pd turns off
* Its devices are left out of the mismatch draw, because the accuracy of the
* reference is the system's, not the filter's. The input gives way below
* 50 mV as a sink transistor does, because an ideal 2 uA drove refgate to
* nan while source stepping ramped vdd from zero.
breference        refgate 0       i = 1u * (1 - tanh((v(pd) - v(vdd) / 2) / 0.02)) * tanh(v(refgate) / 0.05)
xreference_diode  refgate refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xreference_mirror iref    refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
creference        iref    0       0.2p

* ---- Serial port -------------------------------------------------------------

* pad drivers with real edges
vrst_n   rst_n_source  0      {rst_n}
vsclk    sclk_source   0      {sclk}
vsdi     sdi_source    0      {sdi}
vsen     sen_source    0      {sen}
rrst_n   rst_n_source  rst_n_pin  {source_resistance}
rsclk    sclk_source   sclk_pin   {source_resistance}
rsdi     sdi_source    sdi_pin    {source_resistance}
rsen     sen_source    sen_pin    {source_resistance}
crst_n   rst_n_pin     0      {pin_capacitance}
csclk    sclk_pin      0      {pin_capacitance}
csdi     sdi_pin       0      {pin_capacitance}
csen     sen_pin       0      {pin_capacitance}

* in_low equals in_high on purpose. With a band between them each rising sclk
* passed through x, and Icarus counted 0 to x and x to 1 as two clocks.
aport    [rst_n_pin sclk_pin sdi_pin sen_pin] [rst_n sclk sdi sen]  port_bridge
.model port_bridge adc_bridge in_low={threshold} in_high={threshold}

* ---- Register ----------------------------------------------------------------

aregister [rst_n sclk sdi sen] [t4q t3q t2q t1q t0q]  trim_register
.model trim_register d_cosim simulation="ivlng" sim_args=["{vvp}"]

* output drivers, register output resistance
atrim    [t4q t3q t2q t1q t0q] [t4d t3d t2d t1d t0d]  trim_bridge
.model trim_bridge dac_bridge out_low=0 out_high={vdd} out_undef={threshold}
+ t_rise={edge} t_fall={edge}
rt4      t4d    t4     1k
rt3      t3d    t3     1k
rt2      t2d    t2     1k
rt1      t1d    t1     1k
rt0      t0d    t0     1k

* power-down pin, same register, normal mode
vpd      pdd    0      0
rpd      pdd    pd     1k

* ---- Filter ------------------------------------------------------------------

* source, 5 kOhm a pin, inputs idle at the mixer's common mode
vinip    sourceip  0      dc {input_cm}
vinin    sourcein  0      dc {input_cm}
vinqp    sourceqp  0      dc {input_cm}
vinqn    sourceqn  0      dc {input_cm}
rsip     sourceip  inip   5k
rsin     sourcein  inin   5k
rsqp     sourceqp  inqp   5k
rsqn     sourceqn  inqn   5k

xdut inip inin inqp inqn outip outin outqp outqn iref t4 t3 t2 t1 t0 pd vdd 0
+    {filter}

* ADC load
cadcip   outip  0      1p
cadcin   outin  0      1p
cadcqp   outqp  0      1p
cadcqn   outqn  0      1p

.control
tran {step} {stop} 0 {max_step}
write {raw} i(vsupply) v(t4) v(t3) v(t2) v(t1) v(t0)
.endc
