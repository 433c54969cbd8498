* ----------------------------------------------------------------------------
* lowifpole_model.sp : Verilog-A model of the whole filter
* ----------------------------------------------------------------------------

* Needs the compiled model (make model) loaded with osdi, and the model cards
* of one corner (model/lowifpole_params_<corner>.inc).

.subckt lowifpole_model inip inin inqp inqn outip outin outqp outqn
+ iref t4 t3 t2 t1 t0 pd cal_en sq_i sq_ib sq_q sq_qb rst clk_cmp decision wide vdd vss

nbias   iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd vss          lowifpole_bias_model

ninject inip inin inqp inqn sq_i sq_ib sq_q sq_qb
+       inj_ip inj_in inj_qp inj_qn cal_en wide wide_en
+       vdd vss                                              lowifpole_inject_model

* I nodes turn on the Q outputs, Q nodes on the inverted I outputs
npole1  inip inin inqp inqn p1ip p1in p1qp p1qn
+       p1qp p1qn p1in p1ip inj_ip inj_in inj_qp inj_qn
+       vbp wide_en vdd vss                                  lowifpole_pole1_model
+       c_inject=1.07f
npole2  p1ip p1in p1qp p1qn p2ip p2in p2qp p2qn
+       p2qp p2qn p2in p2ip vss vss vss vss vbp wide_en
+       vdd vss                                              lowifpole_pole2_model

ndetector p2ip p2in p2qp p2qn sq_q sq_qb rst clk_cmp cal_en decision
+         vbn_buf vdd vss                                    lowifpole_detector_model

nbuffer p2ip p2in p2qp p2qn outip outin outqp outqn vbn_buf pd vdd vss
+                                                            lowifpole_buffer_model

.ends lowifpole_model

* ============================================================================
* Calibration blocks
* ============================================================================
* Values from the netlists and block benches at tt. c_inject above is two
* minimum cap_cmim (2.13 fF each) in series, which leaves 0.43 mV of
* fundamental at the gates against the inject bench's 0.42 mV. The
* detector's gm is its integral of 23.2 mV over 127.9 us on 10 pF for a
* 1 mV tone on the chop fundamental (detector block bench). v_swing is not
* yet taken from the detector.

.model lowifpole_inject_model lowifpole_inject_va
+ r_on     = 90
+ r_driver = 5k
+ c_driver = 2f
+ c_hold   = 5f

.model lowifpole_detector_model lowifpole_detector_va
+ gm       = 2.84u
+ i_tail   = 1u
+ i_supply = 2.76u
+ c_int    = 10p
+ v_swing  = 0.4
+ c_sense  = 8f
