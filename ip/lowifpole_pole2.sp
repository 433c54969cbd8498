* ----------------------------------------------------------------------------
* lowifpole_pole2.sp : current-recycling complex pole, 2.354 MHz, Q 3.33
* ----------------------------------------------------------------------------

.subckt lowifpole_pole2 inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn
+ vbp wide vdd vss

* ============================================================================
* Input coupling
* ============================================================================
* 2 pF, bottom plate on the low-impedance input pin
xcouple_ip  gip   inip  cap_cmim  w=36.5u  l=36.5u
xcouple_in  gin   inin  cap_cmim  w=36.5u  l=36.5u
xcouple_qp  gqp   inqp  cap_cmim  w=36.5u  l=36.5u
xcouple_qn  gqn   inqn  cap_cmim  w=36.5u  l=36.5u

* 570 kOhm, 110 kHz corner with 2 pF plus 0.5 pF of M_IN gate
xbias_ip    vbp   gip   vss  rppd  w=0.5u  l=1055u
xbias_in    vbp   gin   vss  rppd  w=0.5u  l=1055u
xbias_qp    vbp   gqp   vss  rppd  w=0.5u  l=1055u
xbias_qn    vbp   gqn   vss  rppd  w=0.5u  l=1055u

* ============================================================================
* Input transconductors
* ============================================================================
* 2.49 x the 14.4u/2u bias diode, 10.5 uA a node at I_DAC 4 uA
* gm/ID 15 at L 2 um, 0.29 uA/um
xin_ip      oip   gip   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u  ng=21
xin_in      oin   gin   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u  ng=21
xin_qp      oqp   gqp   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u  ng=21
xin_qn      oqn   gqn   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u  ng=21

* ============================================================================
* Node loads
* ============================================================================
* L 3.5 um and twice the gate width of the 2 um design give 3.5 times its
* gate area, for the bw tail. M_RE and M_NEG take three fingers of about
* pole 1's widths, because single 4.7 um and 4.2 um fingers closed the
* stagger by 1 % from 85 C to -40 C. gm/ID 14.7 at tt after trim (code
* 12), node at 0.31 V (0.26 V at fast_hot). Widths split the 9.2 uA in the
* ratio of the target gm values.

* diode, gm_RE 38.5 uS at tt after trim, sets the common mode
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=4.65u    l=3.5u  ng=3
xre_in      oin   oin   vss  vss   sg13_lv_nmos  w=4.65u    l=3.5u  ng=3
xre_qp      oqp   oqp   vss  vss   sg13_lv_nmos  w=4.65u    l=3.5u  ng=3
xre_qn      oqn   oqn   vss  vss   sg13_lv_nmos  w=4.65u    l=3.5u  ng=3

* cross-coupled, gm_NEG 34.2 uS at tt after trim. 15 nm of width moved
* from M_RE makes up R_x's loss in narrow mode, so Q stays 3.32 after trim.
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=4.17u    l=3.5u  ng=3
xneg_in     oin   oip   vss  vss   sg13_lv_nmos  w=4.17u    l=3.5u  ng=3
xneg_qp     oqp   oqn   vss  vss   sg13_lv_nmos  w=4.17u    l=3.5u  ng=3
xneg_qn     oqn   oqp   vss  vss   sg13_lv_nmos  w=4.17u    l=3.5u  ng=3

* rotation, gm_IM 61.7 uS at tt for 2.354 MHz
* 1.25 um fingers are used on purpose, the finger of pole1's M_IM.
* Their narrow-width threshold shift lowers gm_IM against M_RE and M_NEG
* when cold and raises it when hot, which offsets the drift of NMOS gds/gm.
* With equal fingers both poles drift alike, so the stagger holds after trim.
* At L 3.5 um the excess phase at 2.354 MHz is 0.012 to 0.015 rad.
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6
xim_in      oin   cin   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6
xim_qp      oqp   cqp   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6
xim_qn      oqn   cqn   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6

* About 4.2 pF a node in narrow mode: 3.70 pF of MIM, 0.35 pF of node gates,
* the buffer's and the detector's gates and the drawn wiring. C_sw is
* 2.12 pF, half of the node plus what its floating plate leaves on the node
* in wide mode, so f_p doubles (ratio 2.00 at tt after trim on the extracted
* cell, 1.97 to 2.03 over the MIM corners).
xfix_ip     oip   fix_ip  cap_cmim  w=32.34u  l=32.34u
xfix_in     oin   fix_in  cap_cmim  w=32.34u  l=32.34u
xfix_qp     oqp   fix_qp  cap_cmim  w=32.34u  l=32.34u
xfix_qn     oqn   fix_qn  cap_cmim  w=32.34u  l=32.34u
xsw_ip      oip   sw_ip   cap_cmim  w=37.56u  l=37.56u
xsw_in      oin   sw_in   cap_cmim  w=37.56u  l=37.56u
xsw_qp      oqp   sw_qp   cap_cmim  w=37.56u  l=37.56u
xsw_qn      oqn   sw_qn   cap_cmim  w=37.56u  l=37.56u

* R_x, 468 ohm at tt, makes up the 0.9 uS that the wide mode takes from
* G_DM (0.75 uS at fast_hot). Its G_x of 0.26 uS at tt sits below a third
* of that, because R_x and C_fix rise at slow_cold. The wide Q then lands
* 2 % low at slow_cold and 1 % high at fast_hot.
xrx_ip      fix_ip  vss   vss  rppd  w=2u  l=3.35u
xrx_in      fix_in  vss   vss  rppd  w=2u  l=3.35u
xrx_qp      fix_qp  vss   vss  rppd  w=2u  l=3.35u
xrx_qn      fix_qn  vss   vss  rppd  w=2u  l=3.35u

* ============================================================================
* Mode switches
* ============================================================================
* closed while wide is low
* The inverter drives about 0.1 pF of switch gates and wire. Its speed hardly
* matters, because the poles take a microsecond or more to settle after a
* mode change.
xsw_inv_p   narrow  wide  vdd  vdd   sg13_lv_pmos  w=2u    l=0.13u  ng=1
xsw_inv_n   narrow  wide  vss  vss   sg13_lv_nmos  w=1u    l=0.13u  ng=1

* R_on 42 ohm at tt, 50 ohm at slow_cold
xswitch_ip  sw_ip   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8
xswitch_in  sw_in   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8
xswitch_qp  sw_qp   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8
xswitch_qn  sw_qn   narrow  vss  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=8

* No wire loads here, because the cell is drawn and its extraction supplies
* them. An ideal capacitor would also fail LVS.

.ends lowifpole_pole2
