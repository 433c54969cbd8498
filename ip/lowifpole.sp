* ----------------------------------------------------------------------------
* lowifpole.sp : complex channel filter, top level
* ----------------------------------------------------------------------------

.subckt lowifpole inip inin inqp inqn outip outin outqp outqn
+ iref t4 t3 t2 t1 t0 pd cal_en sq_i sq_ib sq_q sq_qb rst clk_cmp decision wide vdd vss

* bias and trim DAC
xbias     iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd vss         lowifpole_bias

* calibration squares onto pole 1, input pairs held while calibrating
* wide_en follows wide, but stays low while calibrating, which always runs
* in narrow mode
xinject   inip inin inqp inqn sq_i sq_ib sq_q sq_qb
+         inj_ip inj_in inj_qp inj_qn cal_en wide wide_en
+         vdd vss                                           lowifpole_inject

* first pole, 1.65 MHz
* I nodes turn on the Q outputs, Q nodes on the inverted I outputs, which
* puts the pole on positive frequencies
xpole1    inip inin inqp inqn p1ip p1in p1qp p1qn
+         p1qp p1qn p1in p1ip inj_ip inj_in inj_qp inj_qn
+         vbp wide_en vdd vss                               lowifpole_pole1

* second pole, 2.35 MHz
xpole2    p1ip p1in p1qp p1qn p2ip p2in p2qp p2qn
+         p2qp p2qn p2in p2ip vbp wide_en vdd vss           lowifpole_pole2

* phase detector on pole 2's I nodes, its dummy on the Q nodes
xdetector p2ip p2in p2qp p2qn sq_q sq_qb rst clk_cmp cal_en decision
+         vbn_buf vdd vss                                   lowifpole_detector

* output followers
xbuffer   p2ip p2in p2qp p2qn outip outin outqp outqn vbn_buf pd vdd vss
+                                                           lowifpole_buffer

.ends lowifpole
