* ----------------------------------------------------------------------------
* lowifpole_bias.sp : reference mirror and trim current DAC
* ----------------------------------------------------------------------------

.subckt lowifpole_bias iref t4 t3 t2 t1 t0 vbp vbn_buf vdd vss

* Unit cell is one finger: mirror w=1u l=10u at 125 nA (gm/ID 18 at tt, 21
* at ss_cold, 15 at ff_hot from the L 5 um columns at twice the density).
* Sigma of the unit current is about 2.3 % from the kit mismatch section
* (3.9 mV um delvto over 10 um2 times gm/ID), so the worst step (code 15 to
* 16) has a sigma near 0.13 LSB. Each cascode finger is w=1u l=1u at the
* same density in every branch, so every mirror drain sits at the VGS of
* the reference diode and the poor NMOS gds (0.4 1/V at L 10 um) causes no
* gain error.

* ------------------------------------------------------------------
* Reference diode stack on iref
* ------------------------------------------------------------------
xref_cascode    iref       iref       ref_mid    vss  sg13_lv_nmos  w=16u   l=1u   ng=16  ; 16 cascode fingers
xref_mirror     ref_mid    ref_mid    vss        vss  sg13_lv_nmos  w=16u   l=10u  ng=16  ; 16 units, 2 uA

* ------------------------------------------------------------------
* Current DAC into the vbp diode
* ------------------------------------------------------------------

* fixed part, 16 units
xfixed_mirror   fixed_mid  ref_mid    vss        vss  sg13_lv_nmos  w=16u   l=10u  ng=16  ; 2 uA
xfixed_cascode  vbp        iref       fixed_mid  vss  sg13_lv_nmos  w=16u   l=1u   ng=16

* Switch fingers are w=0.3u l=10u, one per unit, so every bit drops the
* same 15 mV when on at ss_cold. The long channel keeps the off leakage
* near 1.3 nA a unit at ff_hot, and because it scales with the weight it
* only tilts the gain and adds no DNL.

* bit 0, 1 unit
xbit0_mirror    bit0_low   ref_mid    vss        vss  sg13_lv_nmos  w=1u    l=10u  ng=1
xbit0_cascode   bit0_high  iref       bit0_low   vss  sg13_lv_nmos  w=1u    l=1u   ng=1
xbit0_switch    vbp        t0         bit0_high  vss  sg13_lv_nmos  w=0.3u  l=10u  ng=1

* bit 1, 2 units
xbit1_mirror    bit1_low   ref_mid    vss        vss  sg13_lv_nmos  w=2u    l=10u  ng=2
xbit1_cascode   bit1_high  iref       bit1_low   vss  sg13_lv_nmos  w=2u    l=1u   ng=2
xbit1_switch    vbp        t1         bit1_high  vss  sg13_lv_nmos  w=0.6u  l=10u  ng=2

* bit 2, 4 units
xbit2_mirror    bit2_low   ref_mid    vss        vss  sg13_lv_nmos  w=4u    l=10u  ng=4
xbit2_cascode   bit2_high  iref       bit2_low   vss  sg13_lv_nmos  w=4u    l=1u   ng=4
xbit2_switch    vbp        t2         bit2_high  vss  sg13_lv_nmos  w=1.2u  l=10u  ng=4

* bit 3, 8 units
xbit3_mirror    bit3_low   ref_mid    vss        vss  sg13_lv_nmos  w=8u    l=10u  ng=8
xbit3_cascode   bit3_high  iref       bit3_low   vss  sg13_lv_nmos  w=8u    l=1u   ng=8
xbit3_switch    vbp        t3         bit3_high  vss  sg13_lv_nmos  w=2.4u  l=10u  ng=8

* bit 4, 16 units
xbit4_mirror    bit4_low   ref_mid    vss        vss  sg13_lv_nmos  w=16u   l=10u  ng=16
xbit4_cascode   bit4_high  iref       bit4_low   vss  sg13_lv_nmos  w=16u   l=1u   ng=16
xbit4_switch    vbp        t4         bit4_high  vss  sg13_lv_nmos  w=4.8u  l=10u  ng=16

* vbp diode, interface size shared with the pole cells
xvbp_diode      vbp        vbp        vdd        vdd  sg13_lv_pmos  w=16u   l=2u   ng=8

* ------------------------------------------------------------------
* Fixed 2 uA chain for vbn_buf
* ------------------------------------------------------------------

* The PMOS diode runs at 0.25 uA and is mirrored up 1:8 to keep the branch
* cheap (gm/ID 19 at L 2 um, 0.125 uA/um).
xbuffer_mirror  buffer_low ref_mid    vss        vss  sg13_lv_nmos  w=2u    l=10u  ng=2   ; 2 units, 0.25 uA
xbuffer_cascode pgate      iref       buffer_low vss  sg13_lv_nmos  w=2u    l=1u   ng=2
xbuffer_pdiode  pgate      pgate      vdd        vdd  sg13_lv_pmos  w=2u    l=2u   ng=1   ; 0.25 uA
xbuffer_psource vbn_buf    pgate      vdd        vdd  sg13_lv_pmos  w=16u   l=2u   ng=8   ; 8x, 2 uA
xvbn_diode      vbn_buf    vbn_buf    vss        vss  sg13_lv_nmos  w=2u    l=2u   ng=1   ; interface size

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
cwire_vbp       vbp        vss        100f   ; runs to both pole cells
cwire_vbn_buf   vbn_buf    vss        50f    ; runs to the buffer
cwire_iref      iref       vss        30f
cwire_ref_mid   ref_mid    vss        30f
cwire_pgate     pgate      vss        5f

.ends lowifpole_bias
