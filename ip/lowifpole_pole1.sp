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
* widths (1.77, 1.42 and 1.25 um), so the node devices keep the narrow-width
* shifts of the 2 um design and the pole tracks pole 2 over temperature.
* gm/ID 15.4 at tt after trim (code 12), node at 0.30 V (0.24 V at
* fast_hot). Widths split the 7.2 uA in the ratio of the target gm values.

* diode, gm_RE 35.1 uS at tt after trim, sets the common mode
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=5.31u    l=4u  ng=3
xre_in      oin   oin   vss  vss   sg13_lv_nmos  w=5.31u    l=4u  ng=3
xre_qp      oqp   oqp   vss  vss   sg13_lv_nmos  w=5.31u    l=4u  ng=3
xre_qn      oqn   oqn   vss  vss   sg13_lv_nmos  w=5.31u    l=4u  ng=3

* cross-coupled, gm_NEG 27.7 uS at tt, sets Q 2.31 (tt, code 16)
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=4.26u    l=4u  ng=3
xneg_in     oin   oip   vss  vss   sg13_lv_nmos  w=4.26u    l=4u  ng=3
xneg_qp     oqp   oqn   vss  vss   sg13_lv_nmos  w=4.26u    l=4u  ng=3
xneg_qn     oqn   oqp   vss  vss   sg13_lv_nmos  w=4.26u    l=4u  ng=3

* rotation, gm_IM 48.4 uS at tt for 1.646 MHz on the loaded node
* 1.25 um fingers are used on purpose. Their narrow-width threshold
* shift lowers gm_IM against M_RE and M_NEG when cold and raises it when
* hot, which offsets the drift of NMOS gds/gm and holds Q over the corners.
* At L 4 um the excess phase at 1.646 MHz is 0.011 to 0.015 rad.
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6
xim_in      oin   cin   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6
xim_qp      oqp   cqp   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6
xim_qn      oqn   cqn   vss  vss   sg13_lv_nmos  w=7.5u     l=4u  ng=6

* About 4.73 pF a node in narrow mode: 3.78 pF of MIM, 0.40 pF of node gates
* and 0.55 pF with 0.9 uS from pole 2's input network. C_sw holds half of
* the whole, so the node halves in wide mode (first cut, to be settled on
* the whole filter).
xfix_ip     oip   fix_ip  cap_cmim  w=30.8u  l=30.8u
xfix_in     oin   fix_in  cap_cmim  w=30.8u  l=30.8u
xfix_qp     oqp   fix_qp  cap_cmim  w=30.8u  l=30.8u
xfix_qn     oqn   fix_qn  cap_cmim  w=30.8u  l=30.8u
xsw_ip      oip   sw_ip   cap_cmim  w=39.95u  l=39.95u
xsw_in      oin   sw_in   cap_cmim  w=39.95u  l=39.95u
xsw_qp      oqp   sw_qp   cap_cmim  w=39.95u  l=39.95u
xsw_qn      oqn   sw_qn   cap_cmim  w=39.95u  l=39.95u

* R_x, a loss that grows as omega squared (first cut)
xrx_ip      fix_ip  vss   vss  rppd  w=1u  l=7.4u
xrx_in      fix_in  vss   vss  rppd  w=1u  l=7.4u
xrx_qp      fix_qp  vss   vss  rppd  w=1u  l=7.4u
xrx_qn      fix_qn  vss   vss  rppd  w=1u  l=7.4u

* ============================================================================
* Mode switches
* ============================================================================
* closed while wide is low
xsw_inv_p   narrow  wide  vdd  vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xsw_inv_n   narrow  wide  vss  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1
xswitch_ip  sw_ip   narrow  vss  vss   sg13_lv_nmos  w=24u  l=0.13u  ng=8
xswitch_in  sw_in   narrow  vss  vss   sg13_lv_nmos  w=24u  l=0.13u  ng=8
xswitch_qp  sw_qp   narrow  vss  vss   sg13_lv_nmos  w=24u  l=0.13u  ng=8
xswitch_qn  sw_qn   narrow  vss  vss   sg13_lv_nmos  w=24u  l=0.13u  ng=8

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

.ends lowifpole_pole1
