* ----------------------------------------------------------------------------
* lowifpole_detector.sp : chopped phase detector of the f0 calibration
* ----------------------------------------------------------------------------

.subckt lowifpole_detector sense_p sense_n dummy_p dummy_n chop chop_b rst
+ clk_cmp en decision bias vdd vss

* ============================================================================
* Bias
* ============================================================================
* 0.5 uA from the 2 uA vbn_buf diode (2u/2u), mirrored 1:2 into each tail.
* en low opens the NMOS branch and pulls the PMOS gates to vdd, which leaves
* leakage only while the filter runs. The switch then holds the whole
* supply, and at fast_hot this kit's NMOS leaks least at minimum length
* (1.9 nA/um, against 13 nA/um at 0.5 um).
xref_mirror     ref_low   bias      vss       vss      sg13_lv_nmos  w=0.5u  l=2u     ng=1
xref_switch     pgate     en        ref_low   vss      sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xref_diode      pgate     pgate     vdd       vdd      sg13_lv_pmos  w=1u    l=2u     ng=1
xref_off        pgate     en        vdd       vdd      sg13_lv_pmos  w=0.3u  l=0.5u   ng=1

xtail           tail      pgate     vdd       vdd      sg13_lv_pmos  w=2u    l=2u     ng=2
xdummy_tail     dtail     pgate     vdd       vdd      sg13_lv_pmos  w=2u    l=2u     ng=2

* ============================================================================
* Sense pair and its dummy
* ============================================================================
* gm/ID near 19 at tt. The wells sit on the tail, which keeps VSG small
* enough for the tail at slow_cold with the sense nodes near 0.35 V. The
* overlap capacitance of 2 um of gate couples each chop step of the drains
* onto pole 2 with about 0.6 fF, the same on both sides.
xpair_p         drain_p   sense_p   tail      tail     sg13_lv_pmos  w=1u    l=0.5u   ng=1
xpair_n         drain_n   sense_n   tail      tail     sg13_lv_pmos  w=1u    l=0.5u   ng=1

* same gate load on pole 2's Q nodes, biased alike
xdummy_p        ddrain    dummy_p   dtail     dtail    sg13_lv_pmos  w=1u    l=0.5u   ng=1
xdummy_n        ddrain    dummy_n   dtail     dtail    sg13_lv_pmos  w=1u    l=0.5u   ng=1
xdummy_sink     ddrain    ddrain    vss       vss      sg13_lv_nmos  w=1.2u  l=10u    ng=4

* ============================================================================
* Sinks with common-mode feedback
* ============================================================================
* Each drain carries one sink gated from each integrator plate. Both drains
* therefore sink the same current whatever the differential voltage, so the
* pair holds the common mode near one VGS (0.3 to 0.5 V) and leaves the
* differential current to the capacitors, up to saturation. The sinks sit
* ahead of the chopper, so their mismatch is chopped with the pair's.
xsink_pp        drain_p   int_p     vss       vss      sg13_lv_nmos  w=0.3u  l=10u    ng=1
xsink_pn        drain_p   int_n     vss       vss      sg13_lv_nmos  w=0.3u  l=10u    ng=1
xsink_np        drain_n   int_p     vss       vss      sg13_lv_nmos  w=0.3u  l=10u    ng=1
xsink_nn        drain_n   int_n     vss       vss      sg13_lv_nmos  w=0.3u  l=10u    ng=1

* ============================================================================
* Chopper
* ============================================================================
* chop high: drain_p on int_p; chop_b high: drain_p on int_n
xchop_pp_n      drain_p   chop      int_p     vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xchop_pp_p      drain_p   chop_b    int_p     vdd      sg13_lv_pmos  w=1u    l=0.13u  ng=1
xchop_nn_n      drain_n   chop      int_n     vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xchop_nn_p      drain_n   chop_b    int_n     vdd      sg13_lv_pmos  w=1u    l=0.13u  ng=1
xchop_pn_n      drain_p   chop_b    int_n     vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xchop_pn_p      drain_p   chop      int_n     vdd      sg13_lv_pmos  w=1u    l=0.13u  ng=1
xchop_np_n      drain_n   chop_b    int_p     vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xchop_np_p      drain_n   chop      int_p     vdd      sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ============================================================================
* Integrator
* ============================================================================
* 10 pF a side
xint_p          int_p     vss       cap_cmim  w=81.5u  l=81.5u
xint_n          int_n     vss       cap_cmim  w=81.5u  l=81.5u
xreset          int_p     rst       int_n     vss      sg13_lv_nmos  w=1u    l=0.13u  ng=1

* ============================================================================
* Comparator
* ============================================================================
* PMOS StrongARM, since the plates sit low. clk_cmp low resets every
* internal node to vss and turns the tail off. cmp_on wins when int_n is
* the lower plate, which a lead at pole 2 leaves.
xclk_inv_p      clk_b     clk_cmp   vdd       vdd      sg13_lv_pmos  w=1u    l=0.5u   ng=1
xclk_inv_n      clk_b     clk_cmp   vss       vss      sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* The tail is 0.5 um long to hold its leakage into the reset stack at
* fast_hot with en low.
xcmp_tail       cmp_tail  clk_b     vdd       vdd      sg13_lv_pmos  w=2u    l=0.5u   ng=1
xcmp_in_p       cmp_xp    int_p     cmp_tail  vdd      sg13_lv_pmos  w=4u    l=0.5u   ng=2
xcmp_in_n       cmp_xn    int_n     cmp_tail  vdd      sg13_lv_pmos  w=4u    l=0.5u   ng=2
xcmp_latch_pp   cmp_op    cmp_on    cmp_xp    vdd      sg13_lv_pmos  w=1u    l=0.13u  ng=1
xcmp_latch_pn   cmp_on    cmp_op    cmp_xn    vdd      sg13_lv_pmos  w=1u    l=0.13u  ng=1
xcmp_latch_np   cmp_op    cmp_on    vss       vss      sg13_lv_nmos  w=1u    l=0.13u  ng=1
xcmp_latch_nn   cmp_on    cmp_op    vss       vss      sg13_lv_nmos  w=1u    l=0.13u  ng=1
xcmp_reset_op   cmp_op    clk_b     vss       vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xcmp_reset_on   cmp_on    clk_b     vss       vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xcmp_reset_xp   cmp_xp    clk_b     vss       vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1
xcmp_reset_xn   cmp_xn    clk_b     vss       vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* Idle leakage at fast_hot sets the gates: NMOS at minimum length, where
* this kit's NMOS leaks least, and PMOS 0.5 um long (0.3 nA/um).

* equal loads on both outputs
xout_op_p       cmp_opb   cmp_op    vdd       vdd      sg13_lv_pmos  w=1u    l=0.5u   ng=1
xout_op_n       cmp_opb   cmp_op    vss       vss      sg13_lv_nmos  w=0.3u  l=0.13u  ng=1
xout_on_p       cmp_onb   cmp_on    vdd       vdd      sg13_lv_pmos  w=1u    l=0.5u   ng=1
xout_on_n       cmp_onb   cmp_on    vss       vss      sg13_lv_nmos  w=0.3u  l=0.13u  ng=1

* decision, high for a lead
xdecision_p     decision  cmp_onb   vdd       vdd      sg13_lv_pmos  w=1u    l=0.5u   ng=1
xdecision_n     decision  cmp_onb   vss       vss      sg13_lv_nmos  w=0.5u  l=0.13u  ng=1

* ============================================================================
* Estimated wire loads
* ============================================================================
cwire_sense_p   sense_p   vss       5f
cwire_sense_n   sense_n   vss       5f
cwire_dummy_p   dummy_p   vss       5f
cwire_dummy_n   dummy_n   vss       5f
cwire_drain_p   drain_p   vss       3f
cwire_drain_n   drain_n   vss       3f
cwire_cmp_op    cmp_op    vss       2f
cwire_cmp_on    cmp_on    vss       2f

.ends lowifpole_detector
