* ----------------------------------------------------------------------------
* lowifpole_pole1.sp : current-recycling complex pole, 1.646 MHz, Q 2.33
* ----------------------------------------------------------------------------

.subckt lowifpole_pole1 inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn
+ inj_ip inj_in inj_qp inj_qn vbp wide vdd vss

* ============================================================================
* Input coupling
* ============================================================================
* 2 pF, bottom plate on the low-impedance input pin
xcouple_ip  gip   inip  cap_cmim  w=36.5u  l=36.5u
xcouple_in  gin   inin  cap_cmim  w=36.5u  l=36.5u
xcouple_qp  gqp   inqp  cap_cmim  w=36.5u  l=36.5u
xcouple_qn  gqn   inqn  cap_cmim  w=36.5u  l=36.5u

* 450 kOhm, 100 kHz corner with 2 pF plus 1.5 pF of M_IN gate
xbias_ip    vbp   gip   vss  rppd  w=0.5u  l=870u
xbias_in    vbp   gin   vss  rppd  w=0.5u  l=870u
xbias_qp    vbp   gqp   vss  rppd  w=0.5u  l=870u
xbias_qn    vbp   gqn   vss  rppd  w=0.5u  l=870u

* calibration injection, two minimum MIMs in series, about 1.1 fF against
* 3.6 pF at the gate, 0.22 mV of fundamental a gate
xinject_ip_a  gip     mid_ip  cap_cmim  w=1.14u  l=1.14u
xinject_ip_b  mid_ip  inj_ip  cap_cmim  w=1.14u  l=1.14u
xinject_in_a  gin     mid_in  cap_cmim  w=1.14u  l=1.14u
xinject_in_b  mid_in  inj_in  cap_cmim  w=1.14u  l=1.14u
xinject_qp_a  gqp     mid_qp  cap_cmim  w=1.14u  l=1.14u
xinject_qp_b  mid_qp  inj_qp  cap_cmim  w=1.14u  l=1.14u
xinject_qn_a  gqn     mid_qn  cap_cmim  w=1.14u  l=1.14u
xinject_qn_b  mid_qn  inj_qn  cap_cmim  w=1.14u  l=1.14u

* The node between the MIMs needs a DC path. Left floating it is an antenna
* in processing, and ngspice's operating point goes singular there and
* settles about 1 % off in f0. Each bleeder is a minimum NMOS, off, to the
* driven side.
xbleed_ip     mid_ip  vss  inj_ip  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
xbleed_in     mid_in  vss  inj_in  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
xbleed_qp     mid_qp  vss  inj_qp  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
xbleed_qn     mid_qn  vss  inj_qn  vss   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1

* ============================================================================
* Input transconductors
* ============================================================================
* 2.05 x the 14.4u/2u bias diode, 8.2 uA a node at I_DAC 4 uA
* gm/ID 15, 0.15 uA/um at L 4 um, sigma(ID)/ID about 0.2 % at 54.88u x 4u.
* L 4 um rather than 2 um halves M_IN's share of the irr tail.
xin_ip      oip   gip   vdd  vdd   sg13_lv_pmos  w=54.88u   l=4u  ng=28
xin_in      oin   gin   vdd  vdd   sg13_lv_pmos  w=54.88u   l=4u  ng=28
xin_qp      oqp   gqp   vdd  vdd   sg13_lv_pmos  w=54.88u   l=4u  ng=28
xin_qn      oqn   gqn   vdd  vdd   sg13_lv_pmos  w=54.88u   l=4u  ng=28

* ============================================================================
* Node loads
* ============================================================================
* L 4 um and three times the fingers of the 2 um design give six times its
* gate area, which the irr and bw tails call for. The fingers keep their
* widths (1.76, 1.435 and 1.25 um), so the node devices keep the narrow-width
* shifts of the 2 um design and the pole tracks pole 2 over temperature.
* gm/ID 15.4 at tt after trim (code 12), node at 0.30 V (0.24 V at
* fast_hot). Widths split the 7.2 uA in the ratio of the target gm values.

* diode, gm_RE 34.6 uS at tt after trim, sets the common mode
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=5.28u    l=4u  ng=3
xre_in      oin   oin   vss  vss   sg13_lv_nmos  w=5.28u    l=4u  ng=3
xre_qp      oqp   oqp   vss  vss   sg13_lv_nmos  w=5.28u    l=4u  ng=3
xre_qn      oqn   oqn   vss  vss   sg13_lv_nmos  w=5.28u    l=4u  ng=3

* cross-coupled, gm_NEG 27.8 uS at tt after trim. 45 nm more here and 30 nm
* less in M_RE make up R_x's loss in narrow mode, so Q stays 2.26 after trim.
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=4.305u   l=4u  ng=3
xneg_in     oin   oip   vss  vss   sg13_lv_nmos  w=4.305u   l=4u  ng=3
xneg_qp     oqp   oqn   vss  vss   sg13_lv_nmos  w=4.305u   l=4u  ng=3
xneg_qn     oqn   oqp   vss  vss   sg13_lv_nmos  w=4.305u   l=4u  ng=3

* rotation, gm_IM 48.4 uS at tt for 1.646 MHz on the loaded node
* 1.25 um fingers are used on purpose. Their narrow-width threshold
* shift lowers gm_IM against M_RE and M_NEG when cold and raises it when
* hot, which offsets the drift of NMOS gds/gm and holds Q over the corners.
* At L 4 um the excess phase at 1.646 MHz is 0.011 to 0.015 rad.
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6
xim_in      oin   cin   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6
xim_qp      oqp   cqp   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6
xim_qn      oqn   cqn   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6

* About 4.74 pF a node in narrow mode: 3.81 pF of MIM, 0.40 pF of node gates,
* 0.55 pF from pole 2's input network and the wiring. C_sw is 2.42 pF, half
* of the node plus the 30 fF that its floating plate leaves on the node in
* wide mode and a little more for pole 2's Miller load, so f_p doubles
* (ratio 1.99 at tt after trim, 1.95 to 2.03 over the MIM corners). The two
* MIMs keep the area of the single 50.45 um MIM, so narrow mode is unchanged.
xfix_ip     oip   fix_ip  cap_cmim  w=30.38u  l=30.38u
xfix_in     oin   fix_in  cap_cmim  w=30.38u  l=30.38u
xfix_qp     oqp   fix_qp  cap_cmim  w=30.38u  l=30.38u
xfix_qn     oqn   fix_qn  cap_cmim  w=30.38u  l=30.38u
xsw_ip      oip   sw_ip   cap_cmim  w=40.14u  l=40.14u
xsw_in      oin   sw_in   cap_cmim  w=40.14u  l=40.14u
xsw_qp      oqp   sw_qp   cap_cmim  w=40.14u  l=40.14u
xsw_qn      oqn   sw_qn   cap_cmim  w=40.14u  l=40.14u

* R_x, 2.33 kOhm at tt. Its loss (omega C_fix)^2 R_x grows four times at
* the wide f_p and makes up the 1.6 uS that M_IM's excess phase and pole 2's
* input network take from G_DM in wide mode (1.3 uS at fast_hot). Its
* G_x of 0.48 uS at tt sits below a third of that, because R_x and C_fix
* rise at slow_cold. The wide Q then lands 2.4 % low at slow_cold and 2.5 %
* high at fast_hot.
xrx_ip      fix_ip  vss   vss  rppd  w=1u  l=8.8u
xrx_in      fix_in  vss   vss  rppd  w=1u  l=8.8u
xrx_qp      fix_qp  vss   vss  rppd  w=1u  l=8.8u
xrx_qn      fix_qn  vss   vss  rppd  w=1u  l=8.8u

* ============================================================================
* Mode switches
* ============================================================================
* closed while wide is low
* The inverter drives about 0.1 pF of switch gates and wire. Its speed hardly
* matters, because the poles take a microsecond or more to settle after a
* mode change.
xsw_inv_p   narrow  wide  vdd  vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xsw_inv_n   narrow  wide  vss  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* R_on 42 ohm at tt, 50 ohm at slow_cold. Open, the drain adds about 3 fF
* to the plate.
xswitch_ip  sw_ip   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8
xswitch_in  sw_in   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8
xswitch_qp  sw_qp   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8
xswitch_qn  sw_qn   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8

* ============================================================================
* Parasitic estimates
* ============================================================================
* coupling cap bottom plate, from the cap_rfcmim substrate terms
cplate_ip   inip  vss   16f
cplate_in   inin  vss   16f
cplate_qp   inqp  vss   16f
cplate_qn   inqn  vss   16f

* node wiring
cwire_ip    oip   vss   30f
cwire_in    oin   vss   30f
cwire_qp    oqp   vss   30f
cwire_qn    oqn   vss   30f

* gate wiring
cwire_gip   gip   vss   10f
cwire_gin   gin   vss   10f
cwire_gqp   gqp   vss   10f
cwire_gqn   gqn   vss   10f

* switched MIM bottom plate, 0.012 fF/um2 to substrate and the wire to
* its switch
cwire_swip  sw_ip   vss   22f
cwire_swin  sw_in   vss   22f
cwire_swqp  sw_qp   vss   22f
cwire_swqn  sw_qn   vss   22f

* fixed MIM bottom plate and the head of R_x
cwire_fxip  fix_ip  vss   13f
cwire_fxin  fix_in  vss   13f
cwire_fxqp  fix_qp  vss   13f
cwire_fxqn  fix_qn  vss   13f

* switch gate line to the four switches
cwire_nar   narrow  vss   15f

.ends lowifpole_pole1
