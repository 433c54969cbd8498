* ----------------------------------------------------------------------------
* lowifpole_pole2.sp : current-recycling complex pole, 2.354 MHz, Q 3.33
* ----------------------------------------------------------------------------

.subckt lowifpole_pole2 inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn
+ vbp vdd vss

* ============================================================================
* Input coupling
* ============================================================================
* 2 pF, bottom plate on the low-impedance input pin
xcouple_ip  gip   inip  cap_cmim  w=36.5u  l=36.5u
xcouple_in  gin   inin  cap_cmim  w=36.5u  l=36.5u
xcouple_qp  gqp   inqp  cap_cmim  w=36.5u  l=36.5u
xcouple_qn  gqn   inqn  cap_cmim  w=36.5u  l=36.5u

* 570 kOhm, 100 kHz corner with 2 pF plus 0.8 pF of M_IN gate
xbias_ip    vbp   gip   vss  rppd  w=0.5u  l=1055u
xbias_in    vbp   gin   vss  rppd  w=0.5u  l=1055u
xbias_qp    vbp   gqp   vss  rppd  w=0.5u  l=1055u
xbias_qn    vbp   gqn   vss  rppd  w=0.5u  l=1055u

* ============================================================================
* Input transconductors
* ============================================================================
* 2.92 x the 14.4u/2u bias diode, 11.7 uA a node at I_DAC 4 uA
* gm/ID 15 at L 2 um, 0.25 uA/um
xin_ip      oip   gip   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u    ng=21
xin_in      oin   gin   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u    ng=21
xin_qp      oqp   gqp   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u    ng=21
xin_qn      oqn   gqn   vdd  vdd   sg13_lv_pmos  w=35.805u  l=2u    ng=21

* ============================================================================
* Node loads
* ============================================================================
* gm/ID 13.2 at L 2 um, 1.3 uA/um, so a node sits at 0.34 V (0.28 V at
* fast_hot). Widths split the 10.5 uA in the ratio of the target gm values.

* diode, gm_RE 41.4 uS at tt after trim (code 12), sets the common mode
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=4.665u   l=3.5u  ng=3
xre_in      oin   oin   vss  vss   sg13_lv_nmos  w=4.665u   l=3.5u  ng=3
xre_qp      oqp   oqp   vss  vss   sg13_lv_nmos  w=4.665u   l=3.5u  ng=3
xre_qn      oqn   oqn   vss  vss   sg13_lv_nmos  w=4.665u   l=3.5u  ng=3

* cross-coupled, gm_NEG 35.9 uS at tt, sets bw over the whole filter at tt
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=4.155u   l=3.5u  ng=3
xneg_in     oin   oip   vss  vss   sg13_lv_nmos  w=4.155u   l=3.5u  ng=3
xneg_qp     oqp   oqn   vss  vss   sg13_lv_nmos  w=4.155u   l=3.5u  ng=3
xneg_qn     oqn   oqp   vss  vss   sg13_lv_nmos  w=4.155u   l=3.5u  ng=3

* rotation, gm_IM 63.1 uS at tt for 2.354 MHz
* Three 1.25 um fingers are used on purpose, the finger of pole1's M_IM.
* Their narrow-width threshold shift lowers gm_IM against M_RE and M_NEG
* when cold and raises it when hot, which offsets the drift of NMOS gds/gm.
* With equal fingers both poles drift alike, so the stagger holds after trim.
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6
xim_in      oin   cin   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6
xim_qp      oqp   cqp   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6
xim_qn      oqn   cqn   vss  vss   sg13_lv_nmos  w=7.5u     l=3.5u  ng=6

* 3.95 pF, placed against pole1 for a 1 MHz band in the whole filter
xload_ip    oip   vss   cap_cmim  w=49.61u  l=49.61u
xload_in    oin   vss   cap_cmim  w=49.61u  l=49.61u
xload_qp    oqp   vss   cap_cmim  w=49.61u  l=49.61u
xload_qn    oqn   vss   cap_cmim  w=49.61u  l=49.61u

* No wire loads here, because the cell is drawn and its extraction supplies
* them. An ideal capacitor would also fail LVS.

.ends lowifpole_pole2
