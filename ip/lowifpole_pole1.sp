* ----------------------------------------------------------------------------
* lowifpole_pole1.sp : complex pole at 1.646 MHz, Q 2.33
* ----------------------------------------------------------------------------

.subckt lowifpole_pole1 inip inin inqp inqn oip oin oqp oqn cip cin cqp cqn
+ vbp vdd vss

* ============================================================================
* I positive node
* ============================================================================
xcouple_ip  gip   inip  cap_cmim  w=36.5u l=36.5u
xbias_ip    vbp   gip   vss  rppd  w=0.5u  l=1570u
xin_ip      oip   gip   vdd  vdd   sg13_lv_pmos  w=28u   l=2u  ng=14
xre_ip      oip   oip   vss  vss   sg13_lv_nmos  w=1.77u l=2u  ng=1
xneg_ip     oip   oin   vss  vss   sg13_lv_nmos  w=1.48u  l=2u  ng=1
xim_ip      oip   cip   vss  vss   sg13_lv_nmos  w=2.5u  l=2u  ng=2
xload_ip    oip   vss   cap_cmim  w=50.5u l=50.5u
cplate_ip   inip  vss   16f
cwire_ip    oip   vss   30f
cwire_gip   gip   vss   10f

* ============================================================================
* I negative node
* ============================================================================
xcouple_in  gin   inin  cap_cmim  w=36.5u l=36.5u
xbias_in    vbp   gin   vss  rppd  w=0.5u  l=1570u
xin_in      oin   gin   vdd  vdd   sg13_lv_pmos  w=28u   l=2u  ng=14
xre_in      oin   oin   vss  vss   sg13_lv_nmos  w=1.77u l=2u  ng=1
xneg_in     oin   oip   vss  vss   sg13_lv_nmos  w=1.48u  l=2u  ng=1
xim_in      oin   cin   vss  vss   sg13_lv_nmos  w=2.5u  l=2u  ng=2
xload_in    oin   vss   cap_cmim  w=50.5u l=50.5u
cplate_in   inin  vss   16f
cwire_in    oin   vss   30f
cwire_gin   gin   vss   10f

* ============================================================================
* Q positive node
* ============================================================================
xcouple_qp  gqp   inqp  cap_cmim  w=36.5u l=36.5u
xbias_qp    vbp   gqp   vss  rppd  w=0.5u  l=1570u
xin_qp      oqp   gqp   vdd  vdd   sg13_lv_pmos  w=28u   l=2u  ng=14
xre_qp      oqp   oqp   vss  vss   sg13_lv_nmos  w=1.77u l=2u  ng=1
xneg_qp     oqp   oqn   vss  vss   sg13_lv_nmos  w=1.48u  l=2u  ng=1
xim_qp      oqp   cqp   vss  vss   sg13_lv_nmos  w=2.5u  l=2u  ng=2
xload_qp    oqp   vss   cap_cmim  w=50.5u l=50.5u
cplate_qp   inqp  vss   16f
cwire_qp    oqp   vss   30f
cwire_gqp   gqp   vss   10f

* ============================================================================
* Q negative node
* ============================================================================
xcouple_qn  gqn   inqn  cap_cmim  w=36.5u l=36.5u
xbias_qn    vbp   gqn   vss  rppd  w=0.5u  l=1570u
xin_qn      oqn   gqn   vdd  vdd   sg13_lv_pmos  w=28u   l=2u  ng=14
xre_qn      oqn   oqn   vss  vss   sg13_lv_nmos  w=1.77u l=2u  ng=1
xneg_qn     oqn   oqp   vss  vss   sg13_lv_nmos  w=1.48u  l=2u  ng=1
xim_qn      oqn   cqn   vss  vss   sg13_lv_nmos  w=2.5u  l=2u  ng=2
xload_qn    oqn   vss   cap_cmim  w=50.5u l=50.5u
cplate_qn   inqn  vss   16f
cwire_qn    oqn   vss   30f
cwire_gqn   gqn   vss   10f

.ends lowifpole_pole1
