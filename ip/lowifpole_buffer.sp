* ----------------------------------------------------------------------------
* lowifpole_buffer.sp : AC-coupled source followers driving the ADC
* ----------------------------------------------------------------------------

.subckt lowifpole_buffer ip in qp qn outip outin outqp outqn vbn_buf pd vdd vss

* ==== Coupling capacitors ====================================================
* 1.0 pF against about 30 fF at the gate, a loss near 0.25 dB
xcip    gip   ip    cap_cmim w=25.8u l=25.8u
xcin    gin   in    cap_cmim w=25.8u l=25.8u
xcqp    gqp   qp    cap_cmim w=25.8u l=25.8u
xcqn    gqn   qn    cap_cmim w=25.8u l=25.8u

* bottom plates, estimate
* Metal5 plate about 27 um square over substrate (7.1 aF/um^2, 27.5 aF/um)
cbip    ip    vss   10f
cbin    in    vss   10f
cbqp    qp    vss   10f
cbqn    qn    vss   10f

* ==== Gate bias ==============================================================
* divider to 0.84 vdd at about 1 uA, which puts the outputs near vdd/2 at tt
xrtop   top   bias  vss   rhigh w=0.5u l=60u     ; about 195 kOhm
xrbot   bias  vss   vss   rhigh w=0.5u l=310u    ; about 1.0 MOhm

* pd opens the divider, so the gates fall to vss and the followers are off
xswitch top   pd    vdd   vdd   sg13_lv_pmos w=4u l=0.5u ng=2   ; 1.8 kOhm, at most 3 mV of drop at 1.7 uA

* gate resistors
* about 1.56 MOhm each, high-pass corner 100 kHz with 1.0 pF
xrip    gip   bias  vss   rhigh w=0.5u l=480u
xrin    gin   bias  vss   rhigh w=0.5u l=480u
xrqp    gqp   bias  vss   rhigh w=0.5u l=480u
xrqn    gqn   bias  vss   rhigh w=0.5u l=480u

* gate routes, estimate
cgip    gip   vss   5f
cgin    gin   vss   5f
cgqp    gqp   vss   5f
cgqn    gqn   vss   5f

* ==== Followers ==============================================================
* gm/ID 18 at L 0.5 um, 1.9 uA/um
* short L keeps cgg near 10 fF and the gate-side loss small
xmip    vdd   gip   outip vss   sg13_lv_nmos w=5u l=0.5u ng=2
xmin    vdd   gin   outin vss   sg13_lv_nmos w=5u l=0.5u ng=2
xmqp    vdd   gqp   outqp vss   sg13_lv_nmos w=5u l=0.5u ng=2
xmqn    vdd   gqn   outqn vss   sg13_lv_nmos w=5u l=0.5u ng=2

* ==== Current sinks ==========================================================
* 9.5 uA each from the 2u/2u diode at 2 uA. Fingers are 1.7 um rather than
* 2 um because VDS near 0.6 V adds about 6 % over the diode at 0.32 V.
xsip    outip vbn_buf vss vss   sg13_lv_nmos w=8.5u l=2u ng=5
xsin    outin vbn_buf vss vss   sg13_lv_nmos w=8.5u l=2u ng=5
xsqp    outqp vbn_buf vss vss   sg13_lv_nmos w=8.5u l=2u ng=5
xsqn    outqn vbn_buf vss vss   sg13_lv_nmos w=8.5u l=2u ng=5

* output routes to the ADC, estimate
coip    outip vss   100f
coin    outin vss   100f
coqp    outqp vss   100f
coqn    outqn vss   100f

.ends lowifpole_buffer
