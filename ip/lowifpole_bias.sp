* ----------------------------------------------------------------------------
* lowifpole_bias.sp : reference mirror and trim current DAC
* ----------------------------------------------------------------------------

.subckt lowifpole_bias iref t4 t3 t2 t1 t0 pd vbp vbn_buf vdd vss

* The unit cell is one mirror finger w=1u l=10u at 125 nA, which runs at
* gm/ID 17 (tt), 21 (ss_cold) and 14 (ff_hot), read from the L 5 um table at
* twice the density. The kit mismatch section then gives a unit sigma of
* 2.1 % at tt and 2.6 % at ss_cold, so the code 15 to 16 step has a sigma of
* about 0.12 LSB. Every branch carries w=1u l=1u cascode fingers at the
* same density, so each mirror drain sits at the reference VGS. Without them
* the NMOS gds (0.4 1/V even at L 10 um) would cost about 20 % of gain.

* ------------------------------------------------------------------
* Reference diode stack on iref
* ------------------------------------------------------------------

* The series switch sits above the stack, so its drop costs only the
* reference's compliance and leaves every mirror at the reference VGS. The
* drop is 11 mV at slow_cold, where the reference has least headroom, and
* 0.12 V at fast_hot, where iref sits at 0.35 V under it.
xref_switch     ref_top    pd         iref       vdd  sg13_lv_pmos  w=4u    l=0.5u ng=2   ; VDS under VDSAT at 2 uA, every corner
xref_cascode    ref_top    ref_top    ref_mid    vss  sg13_lv_nmos  w=16u   l=1u   ng=16  ; 16 fingers, unit density
xref_mirror     ref_mid    ref_mid    vss        vss  sg13_lv_nmos  w=16u   l=10u  ng=16  ; 16 units for 2 uA

* ------------------------------------------------------------------
* Current DAC into the vbp diode
* ------------------------------------------------------------------

* fixed part
xfixed_mirror   fixed_mid  ref_mid    vss        vss  sg13_lv_nmos  w=16u   l=10u  ng=16  ; 16 units
xfixed_cascode  vbp        ref_top    fixed_mid  vss  sg13_lv_nmos  w=16u   l=1u   ng=16  ; unit density

* Switch fingers are w=0.3u l=10u, one per unit. The long channel holds the
* off leakage to 1.3 nA a unit at ff_hot, and because it scales with the
* weight it tilts the gain by 1 % without adding DNL. The on drop is 50 to
* 90 mV because the source sits near vbp, and the cascode absorbs it.

* bit 0
xbit0_mirror    bit0_low   ref_mid    vss        vss  sg13_lv_nmos  w=1u    l=10u  ng=1   ; 1 unit
xbit0_cascode   bit0_high  ref_top    bit0_low   vss  sg13_lv_nmos  w=1u    l=1u   ng=1   ; unit density
xbit0_switch    vbp        t0         bit0_high  vss  sg13_lv_nmos  w=0.3u  l=10u  ng=1   ; 1 switch finger

* bit 1
xbit1_mirror    bit1_low   ref_mid    vss        vss  sg13_lv_nmos  w=2u    l=10u  ng=2   ; 2 units
xbit1_cascode   bit1_high  ref_top    bit1_low   vss  sg13_lv_nmos  w=2u    l=1u   ng=2   ; unit density
xbit1_switch    vbp        t1         bit1_high  vss  sg13_lv_nmos  w=0.6u  l=10u  ng=2   ; 2 switch fingers

* bit 2
xbit2_mirror    bit2_low   ref_mid    vss        vss  sg13_lv_nmos  w=4u    l=10u  ng=4   ; 4 units
xbit2_cascode   bit2_high  ref_top    bit2_low   vss  sg13_lv_nmos  w=4u    l=1u   ng=4   ; unit density
xbit2_switch    vbp        t2         bit2_high  vss  sg13_lv_nmos  w=1.2u  l=10u  ng=4   ; 4 switch fingers

* bit 3
xbit3_mirror    bit3_low   ref_mid    vss        vss  sg13_lv_nmos  w=8u    l=10u  ng=8   ; 8 units
xbit3_cascode   bit3_high  ref_top    bit3_low   vss  sg13_lv_nmos  w=8u    l=1u   ng=8   ; unit density
xbit3_switch    vbp        t3         bit3_high  vss  sg13_lv_nmos  w=2.4u  l=10u  ng=8   ; 8 switch fingers

* bit 4
xbit4_mirror    bit4_low   ref_mid    vss        vss  sg13_lv_nmos  w=16u   l=10u  ng=16  ; 16 units
xbit4_cascode   bit4_high  ref_top    bit4_low   vss  sg13_lv_nmos  w=16u   l=1u   ng=16  ; unit density
xbit4_switch    vbp        t4         bit4_high  vss  sg13_lv_nmos  w=4.8u  l=10u  ng=16  ; 16 switch fingers

* vbp diode
* 14.4 um rather than 16 um puts f0 at the reset code near 2.15 MHz at tt, so
* the 16 to 47 unit range reaches both ends of the trim with about 5 % of f0
* to spare
xvbp_diode      vbp        vbp        vdd        vdd  sg13_lv_pmos  w=14.4u l=2u   ng=7   ; 2.06 um fingers, near the 2 um of M_IN

* ------------------------------------------------------------------
* Fixed 2 uA chain for vbn_buf
* ------------------------------------------------------------------

* The PMOS diode runs at only 0.25 uA and is mirrored up 1:8 to keep the
* branch cheap (gm/ID 19 at L 2 um, 0.125 uA/um).
xbuffer_mirror  buffer_low ref_mid    vss        vss  sg13_lv_nmos  w=2u    l=10u  ng=2   ; 2 units for 0.25 uA
xbuffer_cascode pgate      ref_top    buffer_low vss  sg13_lv_nmos  w=2u    l=1u   ng=2   ; unit density
xbuffer_pdiode  pgate      pgate      vdd        vdd  sg13_lv_pmos  w=2u    l=2u   ng=1   ; 0.125 uA/um
xbuffer_psource vbn_buf    pgate      vdd        vdd  sg13_lv_pmos  w=16u   l=2u   ng=8   ; 8 x the diode, 2 uA
xvbn_diode      vbn_buf    vbn_buf    vss        vss  sg13_lv_nmos  w=2u    l=2u   ng=1   ; interface size of the buffer sinks

* ------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------

* With ref_mid at vss every mirror is off, and the cascode line ref_top
* drains through its own diode once the series switch opens. vbp at vdd
* holds every M_IN gate at vdd through the rppd bias resistors.
xinverter_p     pd_bar     pd         vdd        vdd  sg13_lv_pmos  w=0.5u  l=1u   ng=1   ; drives one gate, leakage only
xinverter_n     pd_bar     pd         vss        vss  sg13_lv_nmos  w=0.3u  l=1u   ng=1   ; drives one gate, leakage only
xvbp_off        vbp        pd_bar     vdd        vdd  sg13_lv_pmos  w=1u    l=0.5u ng=1   ; overrides the DAC while ref_mid falls

* Both pull-downs are narrow and long, because with pd low their leakage
* is taken from the reference and the vbn_buf chain (3 nA, 0.14 %, at
* fast_hot).
xref_off        ref_mid    pd         vss        vss  sg13_lv_nmos  w=0.3u  l=2u   ng=1   ; mirror gates at vss within 0.15 us
xvbn_off        vbn_buf    pd         vss        vss  sg13_lv_nmos  w=0.3u  l=2u   ng=1   ; turns the buffer sinks off

* ------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------
cwire_vbp       vbp        vss        100f   ; routed to both pole cells
cwire_vbn_buf   vbn_buf    vss        50f    ; routed to the buffer
cwire_ref_top   ref_top    vss        30f    ; cascode gate line
cwire_ref_mid   ref_mid    vss        30f    ; mirror gate line
cwire_pgate     pgate      vss        5f     ; local
cwire_pd        pd         vss        10f    ; local

.ends lowifpole_bias
