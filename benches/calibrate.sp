* ----------------------------------------------------------------------------
* calibrate.sp : f0 calibration loop, calibrator in Icarus
* ----------------------------------------------------------------------------

* reltol is left at its default of 1e-3. At 1e-4 the run at tt took 65 % longer
* and left the same code, and Icarus ran ahead of the analog time at 36
* rejected steps, which d_cosim cannot take back.
.option num_threads=1 method=gear

* supply
vsupply  vdd    0      dc {vdd}

* reference, the system's PMOS mirror, whose 2 uA input pd turns off, as in
* the fixture of the AC sweeps, so that the loop and the trim see one current
* Its devices are left out of the mismatch draw, because the accuracy of the
* reference is the system's, not the filter's.
breference        refgate 0       i = 1u * (1 - tanh((v(pd) - v(vdd) / 2) / 0.02)) * tanh(v(refgate) / 0.05)
xreference_diode  refgate refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
xreference_mirror iref    refgate vdd vdd  sg13_lv_pmos w=20u l=5u ng=4 mm_ok=0
creference        iref    0       0.2p

* ---- Pads ---------------------------------------------------------------------

vrst_n   rst_n_source   0  {rst_n}
vsclk    sclk_source    0  {sclk}
vsdi     sdi_source     0  {sdi}
vsen     sen_source     0  {sen}
vcal_en  cal_en_source  0  {cal_en}
vpd      pd_source      0  {pd}
vwide    wide_source    0  {wide}
rrst_n   rst_n_source   rst_n_pin    {source_resistance}
rsclk    sclk_source    sclk_pin     {source_resistance}
rsdi     sdi_source     sdi_pin      {source_resistance}
rsen     sen_source     sen_pin      {source_resistance}
rcal_en  cal_en_source  cal_en       {source_resistance}
rpd      pd_source      pd           {source_resistance}
rwide    wide_source    wide         {source_resistance}
crst_n   rst_n_pin      0  {pin_capacitance}
csclk    sclk_pin       0  {pin_capacitance}
csdi     sdi_pin        0  {pin_capacitance}
csen     sen_pin        0  {pin_capacitance}
ccal_en  cal_en         0  {pin_capacitance}
cpd      pd             0  {pin_capacitance}
cwide    wide           0  {pin_capacitance}

* clk_ref, a crystal oscillator's output with 2.7 ns edges
* Its smooth edges set no breakpoint and it drives the bridge with no pin
* capacitance, so the run takes its 5 ns step through the edges. A stepped
* source through the pin's RC took twice the CPU time. The bridge reads each
* edge up to one step late, which leaves sq_q 125.1 ns behind sq_i on average.
bclk_ref clk_ref_pin    0  v = {clk_ref}

* in_low equals in_high on purpose, so that no edge passes through x
aport    [rst_n_pin sclk_pin sdi_pin sen_pin clk_ref_pin cal_en pd decision]
+        [rst_n sclk sdi sen clk_ref cal_en_d pd_d decision_d]  port_bridge
.model port_bridge adc_bridge in_low={threshold} in_high={threshold}

* ---- Register and calibrator ----------------------------------------------------

actrl    [rst_n sclk sdi sen clk_ref cal_en_d pd_d decision_d]
+        [cal_done_q sq_i_q sq_ib_q sq_q_q sq_qb_q rst_q clk_cmp_q t4q t3q t2q t1q t0q]
+        control
.model control d_cosim simulation="ivlng" sim_args=["{vvp}"]

* output drivers, register output resistance
aout     [cal_done_q sq_i_q sq_ib_q sq_q_q sq_qb_q rst_q clk_cmp_q t4q t3q t2q t1q t0q]
+        [cal_done_d sq_i_d sq_ib_d sq_q_d sq_qb_d rst_d clk_cmp_d t4d t3d t2d t1d t0d]
+        output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={threshold}
+ t_rise={edge} t_fall={edge}
rcal_done cal_done_d cal_done  1k
rsq_i     sq_i_d     sq_i      1k
rsq_ib    sq_ib_d    sq_ib     1k
rsq_q     sq_q_d     sq_q      1k
rsq_qb    sq_qb_d    sq_qb     1k
rrst      rst_d      rst       1k
rclk_cmp  clk_cmp_d  clk_cmp   1k
rt4       t4d        t4        1k
rt3       t3d        t3        1k
rt2       t2d        t2        1k
rt1       t1d        t1        1k
rt0       t0d        t0        1k
ccal_done cal_done   0         {pin_capacitance}

* cal_done late by about a microsecond, so that the run stops with the
* loaded code settled on the pins
rdone_late cal_done  done_late 100k
cdone_late done_late 0         10p

* ---- Filter ------------------------------------------------------------------

* source at the mixer's common mode, no signal
vinip    sourceip  0      dc {input_cm}
vinin    sourcein  0      dc {input_cm}
vinqp    sourceqp  0      dc {input_cm}
vinqn    sourceqn  0      dc {input_cm}
rsip     sourceip  inip   {input_resistance}
rsin     sourcein  inin   {input_resistance}
rsqp     sourceqp  inqp   {input_resistance}
rsqn     sourceqn  inqn   {input_resistance}

xdut inip inin inqp inqn outip outin outqp outqn iref t4 t3 t2 t1 t0 pd
+    cal_en sq_i sq_ib sq_q sq_qb rst clk_cmp decision wide vdd 0  {filter}

* ADC load
cadcip   outip  0      1p
cadcin   outin  0      1p
cadcqp   outqp  0      1p
cadcqn   outqn  0      1p

* With the co-simulation, ngspice reports this stop as "Too many iterations
* without convergence". The bench checks that the run ends just past it.
.control
stop when v(done_late) > {threshold}
tran {step} {stop} 0 {max_step}
write {raw} {saved}
.endc
