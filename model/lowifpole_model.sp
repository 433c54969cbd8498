* ----------------------------------------------------------------------------
* lowifpole_model.sp : Verilog-A model of the whole filter
* ----------------------------------------------------------------------------

* Needs the compiled model (make model) loaded with osdi, and the model cards
* of one corner (model/lowifpole_params_<corner>.inc).

.subckt lowifpole_model inip inin inqp inqn outip outin outqp outqn
+ iref t4 t3 t2 t1 t0 pd vdd vss

nbias   iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd vss          lowifpole_bias_model

* I nodes turn on the Q outputs, Q nodes on the inverted I outputs
npole1  inip inin inqp inqn p1ip p1in p1qp p1qn
+       p1qp p1qn p1in p1ip vbp vdd vss                      lowifpole_pole1_model
npole2  p1ip p1in p1qp p1qn p2ip p2in p2qp p2qn
+       p2qp p2qn p2in p2ip vbp vdd vss                      lowifpole_pole2_model

nbuffer p2ip p2in p2qp p2qn outip outin outqp outqn vbn_buf pd vdd vss
+                                                            lowifpole_buffer_model

.ends lowifpole_model
