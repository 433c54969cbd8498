* ----------------------------------------------------------------------------
* lowifpole_pole1.sp : current-recycling complex pole, 1.646 MHz, Q 2.33
* ----------------------------------------------------------------------------

.subckt lowifpole_pole1 inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn
+ vbp vdd vss

* ============================================================================
* Input coupling
* ============================================================================
* 2 pF, bottom plate on the low-impedance input pin
xcouple_ip  gip   inip  cap_cmim  w=36.5u  l=36.5u
xcouple_in  gin   inin  cap_cmim  w=36.5u  l=36.5u
xcouple_qp  gqp   inqp  cap_cmim  w=36.5u  l=36.5u
xcouple_qn  gqn   inqn  cap_cmim  w=36.5u  l=36.5u

* 620 kOhm, 100 kHz corner with 2 pF plus 0.5 pF of M_IN gate
xbias_ip    vbp   gip   vss  rppd  w=0.5u  l=1190u
xbias_in    vbp   gin   vss  rppd  w=0.5u  l=1190u
xbias_qp    vbp   gqp   vss  rppd  w=0.5u  l=1190u
xbias_qn    vbp   gqn   vss  rppd  w=0.5u  l=1190u

* ============================================================================
* Input transconductors
* ============================================================================
* 1.94 x the 14.4u/2u bias diode, 7.8 uA a node at I_DAC 4 uA
* gm/ID 15 at L 2 um, 0.25 uA/um, sigma(ID)/ID about 0.5 % at 28u x 2u
xin_ip      oip   gip   vdd  vdd   sg13_lv_pmos  w=28u     l=2u  ng=14
xin_in      oin   gin   vdd  vdd   sg13_lv_pmos  w=28u     l=2u  ng=14
xin_qp      oqp   gqp   vdd  vdd   sg13_lv_pmos  w=28u     l=2u  ng=14
xin_qn      oqn   gqn   vdd  vdd   sg13_lv_pmos  w=28u     l=2u  ng=14

* ============================================================================
* Node loads
* ============================================================================
* gm/ID 13.5 at L 2 um, 1.2 uA/um, so a node sits at 0.34 V (0.28 V at
* fast_hot). Widths split the 7 uA in the ratio of the target gm values.

* diode, gm_RE 30.0 uS at tt after trim (code 12), sets the common mode
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=1.77u   l=2u  ng=1
xre_in      oin   oin   vss  vss   sg13_lv_nmos  w=1.77u   l=2u  ng=1
xre_qp      oqp   oqp   vss  vss   sg13_lv_nmos  w=1.77u   l=2u  ng=1
xre_qn      oqn   oqn   vss  vss   sg13_lv_nmos  w=1.77u   l=2u  ng=1

* cross-coupled, gm_NEG 23.7 uS at tt, sets bw over the whole filter at tt
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=1.42u   l=2u  ng=1
xneg_in     oin   oip   vss  vss   sg13_lv_nmos  w=1.42u   l=2u  ng=1
xneg_qp     oqp   oqn   vss  vss   sg13_lv_nmos  w=1.42u   l=2u  ng=1
xneg_qn     oqn   oqp   vss  vss   sg13_lv_nmos  w=1.42u   l=2u  ng=1

* rotation, gm_IM 41.4 uS at tt for 1.646 MHz on the loaded node
* Two 1.25 um fingers are used on purpose. Their narrow-width threshold
* shift lowers gm_IM against M_RE and M_NEG when cold and raises it when
* hot, which offsets the drift of NMOS gds/gm and holds Q over the corners.
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=2.5u    l=2u  ng=2
xim_in      oin   cin   vss  vss   sg13_lv_nmos  w=2.5u    l=2u  ng=2
xim_qp      oqp   cqp   vss  vss   sg13_lv_nmos  w=2.5u    l=2u  ng=2
xim_qn      oqn   cqn   vss  vss   sg13_lv_nmos  w=2.5u    l=2u  ng=2

* 3.3 pF, because pole2's input network adds about 0.55 pF and 0.9 uS
* to each node in the whole filter. 46.95 um rather than 47.05 um centres bw
* after trim on the filter with pole 2 extracted, where the stagger follows
* this MIM steeply.
xload_ip    oip   vss   cap_cmim  w=46.95u  l=46.95u
xload_in    oin   vss   cap_cmim  w=46.95u  l=46.95u
xload_qp    oqp   vss   cap_cmim  w=46.95u  l=46.95u
xload_qn    oqn   vss   cap_cmim  w=46.95u  l=46.95u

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
